// ---------------------------------------------------------------------------
// pipeline.rs  the structural Verilog of the timed pipelines and its stages
// ---------------------------------------------------------------------------

use paceline::kit::Library;
use paceline::pipeline::{Net, Pipeline};

fn read(library: &str, name: &str) -> Pipeline {
    Pipeline::read(&crate::root().join(format!("tests/cases/pipelines/{library}/{name}.v"))).unwrap()
}

fn depths(pipeline: &Pipeline) -> Vec<usize> {
    pipeline.stages().unwrap().iter().map(|stage| stage.depth()).collect()
}

#[test]
fn stages_of_both_pipelines_in_both_libraries() {
    for (library, expected) in [("hd", Library::Hd), ("hdll", Library::Hdll)] {
        let nand = read(library, "scan_nand");
        assert_eq!(nand.library, expected);
        assert_eq!(depths(&nand), [6, 8, 5, 7]);
        let aoi = read(library, "scan_aoi");
        assert_eq!(depths(&aoi), [5, 7, 6, 4]);
        let stages = aoi.stages().unwrap();
        for (k, stage) in stages.iter().enumerate() {
            assert_eq!(stage.index, k + 1);
            assert_eq!(stage.launch, format!("r{k}"));
            assert_eq!(stage.capture, format!("r{}", k + 1));
        }
        // chains alternate from an a21oi_1, in the order the data passes
        let cells: Vec<&str> = stages[1].gates.iter().map(|gate| aoi.instance(gate).unwrap().cell.as_str()).collect();
        assert_eq!(cells, ["a21oi_1", "nand2_1", "a21oi_1", "nand2_1", "a21oi_1", "nand2_1", "a21oi_1"]);
        assert_eq!(stages[1].gates[0], "g2_1");
        assert_eq!(aoi.instance("g2_1").unwrap().pins["B1"], Net::Tie(false));
    }
}

const SMALL: &str = "module two (clk, din, dout);
  input clk;
  input din;
  output dout;
  wire q0, q1, s1;
  sky130_fd_sc_hd__sdfxtp_1 r0 (.CLK(clk), .D(din), .SCD(1'b0), .SCE(1'b0), .Q(q0));
  sky130_fd_sc_hd__nand2_1 g1 (.A(q0), .B(1'b1), .Y(s1));
  sky130_fd_sc_hd__sdfxtp_1 r1 (.CLK(clk), .D(s1), .SCD(1'b0), .SCE(1'b0), .Q(q1));
  assign dout = q1;
endmodule
";

#[test]
fn small_pipeline_has_one_stage() {
    let pipeline = Pipeline::parse(SMALL).unwrap();
    let stages = pipeline.stages().unwrap();
    assert_eq!(stages.len(), 1);
    assert_eq!((stages[0].launch.as_str(), stages[0].gates.as_slice(), stages[0].capture.as_str()), ("r0", ["g1".to_string()].as_slice(), "r1"));
}

fn fails(text: &str, says: &str) {
    let error = match Pipeline::parse(text).and_then(|pipeline| pipeline.stages()) {
        Ok(stages) => panic!("{says}: read as {stages:?}"),
        Err(error) => format!("{error:#}"),
    };
    assert!(error.contains(says), "{error}");
}

#[test]
fn unknown_cell_fails() {
    fails(&SMALL.replace("nand2_1 g1", "nor2_1 g1"), "unknown cell sky130_fd_sc_hd__nor2_1");
    fails(&SMALL.replace("sky130_fd_sc_hd__nand2_1", "nokit_fd_sc_hd__nand2_1"), "unknown library nokit_fd_sc_hd");
}

#[test]
fn garbled_netlists_fail() {
    fails(&SMALL.replace("endmodule", ""), "no endmodule");
    fails(&SMALL.replace(".B(1'b1)", ".B(1'b2)"), "is not a simple Verilog name");
    fails(&SMALL.replace(".B(1'b1)", ".B(q0)"), "has 2 inputs on wires");
    fails(&SMALL.replace(".B(1'b1), ", ""), "leaves input B unconnected");
    fails(&SMALL.replace(".D(s1)", ".D(s2)"), "undeclared net s2");
    fails(&SMALL.replace("wire q0, q1, s1", "wire q0, q1, s1, s2").replace(".D(s1)", ".D(s2)"), "net s2 has no driver");
    fails(&SMALL.replace(".A(q0)", "A(q0)"), "is not by name");
    fails(&SMALL.replace("sky130_fd_sc_hd__nand2_1 g1", "sky130_fd_sc_hdll__nand2_1 g1"), "is not of library sky130_fd_sc_hd");
    fails(&SMALL.replace(".Y(s1)", ".Z(s1)"), "has no pin Z");
    fails(&SMALL.replace("r1 (.CLK(clk), .D(s1)", "r1 (.CLK(clk), .D(din)"), "no stage between two registers");
}
