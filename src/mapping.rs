// ---------------------------------------------------------------------------
// mapping.rs  Yosys mapping gate over written libraries
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::process::{Command, ExitStatus, Stdio};

use anyhow::{Context, Result, bail, ensure};
use serde_json::Value;

// modules of the design and the clock port of the top
pub const TOP: &str   = "mapping_top";
pub const LOGIC: &str = "mapping_logic";
const CLOCK: &str     = "clk";

// ABC's default Liberty script ends in &nf, which crashes on a library
// without a buffer cell, and `map` aborts on one. The libraries hold no
// buffer, so logic is mapped with amap, which needs none.
const ABC_SCRIPT: &str = "+strash;dc2;amap";

// ABC's reader notes a library without a buffer cell. amap needs none, so
// this warning alone is excused.
const EXCUSED: &str = "ABC: Warnings: genlib library reader cannot detect the buffer gate.";

// yosys-abc refuses a library of fewer than three logic cell classes on a
// line of its own, without the "ABC: " prefix
const ABC_REFUSAL: &str = "Library with only ";

// files of one run
const SCRIPT: &str        = "mapping.ys";
const YOSYS_LOG: &str     = "yosys.log";
const STAT: &str          = "stat.json";
const NETLIST: &str       = "mapped.v";
const TIMING_SCRIPT: &str = "mapping.tcl";
const TIMING_LOG: &str    = "sta.log";

const TIMING_TCL: &str = r#"# ---------------------------------------------------------------------------
# mapping.tcl  OpenSTA link and timing of one mapped netlist
# ---------------------------------------------------------------------------

# Lines are printed with sta::report_line, so that they keep their place
# among OpenSTA's own report lines.

# libraries, one a line
foreach liberty [split $env(MAPPING_LIBERTY) "\n"] {
  read_liberty $liberty
}

# netlist
read_verilog $env(MAPPING_NETLIST)
link_design $env(MAPPING_MODULE)
sta::report_line "linked $env(MAPPING_MODULE)"

# instances with their cell and the library file that holds it
foreach instance [get_cells *] {
  set cell [get_property $instance liberty_cell]
  if { $cell == "NULL" } {
    set file none
  } else {
    set file [get_property [get_property $cell library] filename]
  }
  sta::report_line "instance [get_name $instance] [get_property $instance ref_name] $file"
}

# constraints in library time units, on a virtual clock when the module
# has no clock port
set period   10
set io_delay 1
if { $env(MAPPING_CLOCK) == "" } {
  create_clock -name mapping_clock -period $period
  set data [all_inputs]
} else {
  set clock_port [get_ports $env(MAPPING_CLOCK)]
  create_clock -name mapping_clock -period $period $clock_port
  set data [delete_from_list [all_inputs] $clock_port]
}
set_input_delay  $io_delay -clock mapping_clock $data
set_output_delay $io_delay -clock mapping_clock [all_outputs]

# an unclocked or unconstrained pin is a warning here
check_setup -verbose

# worst paths
sta::report_line "report max"
report_checks -path_delay max -format json
sta::report_line "report min"
report_checks -path_delay min -format json
sta::report_line "mapping end"
"#;

// ---------------------------------------------------------------------------
// Report
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct CellCount {
    pub cell: String,
    // the library file that defines the cell
    pub library: PathBuf,
    pub count: usize,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Run {
    pub module: String,
    pub libraries: Vec<PathBuf>,
    pub folder: PathBuf,
    pub cells: Vec<CellCount>,
    // warnings that fail the run, then the excused ones, each as logged
    pub yosys_warnings: Vec<String>,
    pub yosys_excused: Vec<String>,
    pub sta_warnings: Vec<String>,
    pub failures: Vec<String>,
}

impl Run {
    pub fn passed(&self) -> bool {
        self.failures.is_empty()
    }
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Report {
    pub runs: Vec<Run>,
}

impl Report {
    pub fn passed(&self) -> bool {
        self.runs.iter().all(Run::passed)
    }

    // one line a failure, named by its run
    pub fn failures(&self) -> Vec<String> {
        let mut lines = Vec::new();
        for run in &self.runs {
            for failure in &run.failures {
                lines.push(format!("{} on {}: {failure}", run.module, names(&run.libraries)));
            }
        }
        lines
    }
}

fn names(libraries: &[PathBuf]) -> String {
    let names: Vec<String> = libraries
        .iter()
        .map(|path| path.file_name().unwrap_or(path.as_os_str()).to_string_lossy().into_owned())
        .collect();
    names.join(" + ")
}

// ---------------------------------------------------------------------------
// Gate
// ---------------------------------------------------------------------------

// Map mapping_top to all libraries together and mapping_logic to each
// library alone, then link and time each netlist with OpenSTA. Every run
// works in its own folder under `folder`, and its files stay there.
pub fn run(libraries: &[PathBuf], design: &Path, folder: &Path) -> Result<Report> {
    ensure!(!libraries.is_empty(), "no library to map to");
    let mut paths = Vec::new();
    for library in libraries {
        let path = std::fs::canonicalize(library)
            .with_context(|| format!("library {} cannot be read", library.display()))?;
        ensure!(path.is_file(), "library {} is not a file", library.display());
        ensure!(!paths.contains(&path), "library {} is given twice", library.display());
        script_path(&path)?;
        paths.push(path);
    }
    let design = std::fs::canonicalize(design)
        .with_context(|| format!("design {} cannot be read", design.display()))?;
    script_path(&design)?;
    std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
    // Yosys and OpenSTA run inside each run's folder, so a relative folder
    // would name the wrong place for ABC's temporary files
    let folder = &std::fs::canonicalize(folder).with_context(|| format!("cannot resolve {}", folder.display()))?;

    let mut runs = vec![map_and_time(&paths, &design, TOP, Some(CLOCK), &folder.join("top"))?];
    for (index, path) in paths.iter().enumerate() {
        let run_folder = folder.join(format!("logic-{}", index + 1));
        runs.push(map_and_time(std::slice::from_ref(path), &design, LOGIC, None, &run_folder)?);
    }
    Ok(Report { runs })
}

// As run, but any failure of any run is an error.
pub fn gate(libraries: &[PathBuf], design: &Path, folder: &Path) -> Result<Report> {
    let report = run(libraries, design, folder)?;
    if !report.passed() {
        bail!("mapping gate failed:\n{}", report.failures().join("\n"));
    }
    Ok(report)
}

// Paths go into the Yosys script bare, as read_slang takes no quotes.
fn script_path(path: &Path) -> Result<()> {
    let text = path.to_str().with_context(|| format!("{} is not UTF-8", path.display()))?;
    ensure!(
        !text.contains(|c: char| c.is_whitespace() || "\"#;".contains(c)),
        "path {text:?} holds a space, a quote, '#' or ';', which a Yosys script cannot take"
    );
    Ok(())
}

fn map_and_time(
    libraries: &[PathBuf],
    design: &Path,
    module: &str,
    clock: Option<&str>,
    folder: &Path,
) -> Result<Run> {
    let mut run = Run {
        module: module.to_string(),
        libraries: libraries.to_vec(),
        folder: folder.to_path_buf(),
        ..Run::default()
    };
    let Some(mapped) = map(libraries, design, module, folder, &mut run)? else {
        return Ok(run);
    };

    match time(libraries, &folder.join(NETLIST), module, clock, folder) {
        Ok(timing) => {
            run.sta_warnings = timing.warnings.clone();
            if let Err(error) = timing.check() {
                run.failures.push(format!("{error:#}"));
            }
            if let Err(error) = same_instances(&mapped, &timing) {
                run.failures.push(format!("{error:#}"));
            }
        }
        Err(error) => run.failures.push(format!("{error:#}")),
    }
    Ok(run)
}

// ---------------------------------------------------------------------------
// Yosys
// ---------------------------------------------------------------------------

// instances by name with their cell, and the library of each cell
struct Mapped {
    instances: BTreeMap<String, String>,
    library_of: BTreeMap<String, PathBuf>,
}

fn yosys_script(libraries: &[PathBuf], design: &Path, module: &str) -> String {
    let each = |option: &str| {
        let options: Vec<String> =
            libraries.iter().map(|path| format!("{option} {}", path.display())).collect();
        options.join(" ")
    };

    let mut text = String::new();
    text += "# ---------------------------------------------------------------------------\n";
    text += &format!("# {SCRIPT}  Yosys mapping of {module} to given libraries\n");
    text += "# ---------------------------------------------------------------------------\n\n";
    text += "# This Yosys caches the libraries it converts for ABC, and a cached library\n";
    text += "# is not read again, so its reader warnings would not recur.\n";
    text += "libcache -scl -disable\n\n";

    text += "# cells of each library\n";
    for (index, path) in libraries.iter().enumerate() {
        text += &format!("read_liberty -lib {}\n", path.display());
        text += &format!("tee -q -o {} select -list =A:blackbox\n", cells_file(index));
        text += "design -reset\n";
    }

    text += "\n# libraries and design\n";
    for path in libraries {
        text += &format!("read_liberty -lib {}\n", path.display());
    }
    text += &format!("read_slang {} --top {module}\n", design.display());
    text += &format!("hierarchy -check -top {module}\n\n");

    text += "# map\n";
    text += &format!("synth -flatten -noabc -top {module}\n");
    text += &format!("dfflibmap {}\n", each("-liberty"));
    text += &format!("abc {} -script \"{ABC_SCRIPT}\"\n", each("-liberty"));
    text += "opt_clean\n\n";

    text += "# results\n";
    text += &format!("tee -q -o {STAT} stat -json {}\n", each("-liberty"));
    text += &format!("write_verilog -noattr {NETLIST}\n");
    text
}

fn cells_file(index: usize) -> String {
    format!("cells-{}.txt", index + 1)
}

// Yosys run of one module, with its failures in `run`
fn map(
    libraries: &[PathBuf],
    design: &Path,
    module: &str,
    folder: &Path,
    run: &mut Run,
) -> Result<Option<Mapped>> {
    std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
    let mut outputs = vec![STAT.to_string(), NETLIST.to_string(), YOSYS_LOG.to_string()];
    outputs.extend((0..libraries.len()).map(cells_file));
    for name in outputs {
        let path = folder.join(name);
        if path.exists() {
            std::fs::remove_file(&path)
                .with_context(|| format!("cannot remove {}", path.display()))?;
        }
    }
    std::fs::write(folder.join(SCRIPT), yosys_script(libraries, design, module))?;

    // Yosys leaves ABC's temporary folder behind when ABC fails, so its
    // temporary files go into the run folder rather than /tmp.
    let temporary = folder.join("tmp");
    if temporary.exists() {
        std::fs::remove_dir_all(&temporary)
            .with_context(|| format!("cannot remove {}", temporary.display()))?;
    }
    std::fs::create_dir_all(&temporary)?;

    // yosys
    let log_path = folder.join(YOSYS_LOG);
    let status = logged(
        // With TERM unset or dumb, as under CI's bare environment, this Yosys
        // waits forever in its ABC pass; with TERM=xterm it runs through.
        Command::new("yosys").args(["-s", SCRIPT]).env("TMPDIR", &temporary).env("TERM", "xterm"),
        folder,
        &log_path,
    )
    .context("starting yosys (is Yosys on PATH?)")?;
    let log = std::fs::read_to_string(&log_path)?;

    let warnings = yosys_warnings(&log).with_context(|| format!("reading {}", log_path.display()));
    match warnings {
        Ok(warnings) => {
            for line in &warnings.counted {
                run.failures.push(format!("yosys warning: {line}"));
            }
            run.yosys_warnings = warnings.counted;
            run.yosys_excused = warnings.excused;
        }
        Err(error) => run.failures.push(format!("{error:#}")),
    }
    if !status.success() {
        run.failures.push(yosys_failure(&log, status, folder));
        return Ok(None);
    }

    // cells that each library defines
    let mut library_of: BTreeMap<String, PathBuf> = BTreeMap::new();
    for (index, library) in libraries.iter().enumerate() {
        let path = folder.join(cells_file(index));
        let text = std::fs::read_to_string(&path)
            .with_context(|| format!("yosys wrote no {}", path.display()))?;
        let cells: Vec<&str> = text
            .lines()
            .map(str::trim)
            .filter(|line| !line.is_empty() && !line.contains('/'))
            .collect();
        if cells.is_empty() {
            run.failures.push(format!("{} defines no cell", library.display()));
        }
        for cell in cells {
            if let Some(other) = library_of.insert(cell.to_string(), library.clone()) {
                run.failures.push(format!(
                    "cell {cell} is defined by both {} and {}",
                    other.display(),
                    library.display()
                ));
            }
        }
    }

    // stat and netlist
    let read = |name: &str| {
        let path = folder.join(name);
        std::fs::read_to_string(&path).with_context(|| format!("yosys wrote no {}", path.display()))
    };
    let counts = match read(STAT).and_then(|text| stat_counts(&text, module)) {
        Ok(counts) => counts,
        Err(error) => {
            run.failures.push(format!("{error:#}"));
            return Ok(None);
        }
    };
    if counts.is_empty() {
        run.failures.push(format!("{module} maps to no cell"));
    }
    for (cell, count) in &counts {
        if cell.starts_with('$') {
            run.failures.push(format!("unmapped cell {cell}, {count} of them"));
        } else if let Some(library) = library_of.get(cell) {
            run.cells.push(CellCount {
                cell: cell.clone(),
                library: library.clone(),
                count: *count,
            });
        } else {
            run.failures.push(format!("cell {cell}, {count} of them, is in no given library"));
        }
    }

    let instances = match read(NETLIST).and_then(|text| netlist_instances(&text, module)) {
        Ok(instances) => instances,
        Err(error) => {
            run.failures.push(format!("{NETLIST}: {error:#}"));
            return Ok(None);
        }
    };
    let mut netlist_counts: BTreeMap<String, usize> = BTreeMap::new();
    for cell in instances.values() {
        *netlist_counts.entry(cell.clone()).or_default() += 1;
    }
    if netlist_counts != counts {
        run.failures
            .push(format!("{NETLIST} holds cells {netlist_counts:?}, stat counts {counts:?}"));
    }

    if !run.passed() {
        return Ok(None);
    }
    Ok(Some(Mapped { instances, library_of }))
}

// tool run with stdout and stderr in one log
fn logged(command: &mut Command, folder: &Path, log: &Path) -> Result<ExitStatus> {
    let file =
        std::fs::File::create(log).with_context(|| format!("cannot write {}", log.display()))?;
    Ok(command
        .current_dir(folder)
        .stdin(Stdio::null())
        .stdout(file.try_clone()?)
        .stderr(file)
        .status()?)
}

fn yosys_failure(log: &str, status: ExitStatus, folder: &Path) -> String {
    let mut errors: Vec<&str> = Vec::new();
    for line in log.lines().map(str::trim) {
        let error = line.starts_with("ERROR:")
            || line.starts_with("error:")
            || line.contains(": error:")
            || line.starts_with(ABC_REFUSAL);
        if error && !errors.contains(&line) {
            errors.push(line);
        }
    }
    if errors.is_empty() {
        errors.push(log.lines().rev().find(|line| !line.trim().is_empty()).unwrap_or("").trim());
    }
    let errors = errors.join("; ");
    match status.code() {
        Some(code) => format!("yosys exited with {code} in {}: {errors}", folder.display()),
        None => format!("yosys crashed ({status}) in {}: {errors}", folder.display()),
    }
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct YosysWarnings {
    pub counted: Vec<String>,
    pub excused: Vec<String>,
}

// Every warning in a Yosys log counts, Yosys's own ("Warning:"), slang's
// (": warning:") and ABC's ("ABC: Warning"). The design draws none on a
// complete library, so a warning points at a library. ABC's note on a
// missing buffer cell alone is excused. Yosys's closing tally of its own
// warnings must match the lines found.
pub fn yosys_warnings(log: &str) -> Result<YosysWarnings> {
    let mut warnings = YosysWarnings::default();
    let mut own = 0;
    let mut tally: Option<usize> = None;
    for line in log.lines().map(str::trim) {
        if let Some(rest) = line.strip_prefix("Warnings: ") {
            let total = rest
                .strip_suffix(" total")
                .and_then(|rest| rest.rsplit_once(", "))
                .and_then(|(_, total)| total.parse().ok())
                .with_context(|| format!("garbled warning tally {line:?}"))?;
            ensure!(tally.is_none(), "two warning tallies");
            tally = Some(total);
            continue;
        }
        let yosys = line.starts_with("Warning:");
        if yosys {
            own += 1;
        }
        if !(yosys || line.starts_with("ABC: Warning") || line.contains(": warning:")) {
            continue;
        }
        if line == EXCUSED {
            warnings.excused.push(line.to_string());
        } else {
            warnings.counted.push(line.to_string());
        }
    }
    let tally = tally.unwrap_or(0);
    ensure!(tally == own, "yosys tallies {tally} warnings of its own, the log shows {own}");
    Ok(warnings)
}

// Cells of `module` by type from `stat -json`.
fn stat_counts(text: &str, module: &str) -> Result<BTreeMap<String, usize>> {
    let stat: Value = serde_json::from_str(text).context("stat is not JSON")?;
    let modules =
        stat.get("modules").and_then(Value::as_object).context("stat lists no modules")?;
    let names: Vec<&String> = modules.keys().collect();
    ensure!(
        names.len() == 1 && names[0].trim_start_matches('\\') == module,
        "stat lists modules {names:?}, not {module} alone"
    );
    let types = modules[names[0]]
        .get("num_cells_by_type")
        .and_then(Value::as_object)
        .context("stat gives no cells by type")?;
    let mut counts = BTreeMap::new();
    for (cell, count) in types {
        let count = count.as_u64().with_context(|| format!("count of {cell} is {count}"))?;
        counts.insert(cell.trim_start_matches('\\').to_string(), count as usize);
    }
    Ok(counts)
}

// Instances of the written netlist by name with their cell. Yosys writes a
// gate it has not mapped as an assign expression or an always block, so
// every line that is not a declaration, a plain connection or a cell fails.
fn netlist_instances(text: &str, module: &str) -> Result<BTreeMap<String, String>> {
    let mut instances = BTreeMap::new();
    let mut modules = 0;
    let mut in_cell = false;
    let mut ended = false;

    for (position, raw) in text.lines().enumerate() {
        let line = raw.trim();
        let at = || format!("line {}: {line}", position + 1);
        if line.is_empty() || (line.starts_with("/*") && line.ends_with("*/")) {
            continue;
        }
        ensure!(!ended, "{}: text after endmodule", at());

        if in_cell {
            if line == ");" {
                in_cell = false;
            } else {
                ensure!(
                    line.starts_with('.') && line.trim_end_matches(',').ends_with(')'),
                    "{}: not a pin connection",
                    at()
                );
            }
            continue;
        }
        if let Some(rest) = line.strip_prefix("module ") {
            modules += 1;
            let name = rest.split(['(', ';']).next().unwrap_or("").trim();
            ensure!(modules == 1 && name == module, "{}: module other than {module}", at());
            continue;
        }
        ensure!(modules == 1, "{}: line before the module", at());
        if line == "endmodule" {
            ended = true;
            continue;
        }
        let declaration =
            ["input ", "output ", "inout ", "wire "].iter().any(|head| line.starts_with(head));
        if declaration {
            ensure!(
                line.ends_with(';') && !line.contains('='),
                "{}: not a plain declaration",
                at()
            );
            continue;
        }
        if let Some(rest) = line.strip_prefix("assign ") {
            let (_, source) = rest.split_once('=').with_context(at)?;
            let plain =
                !source.contains(['&', '|', '^', '~', '!', '?', '+', '-', '*', '<', '>', '(']);
            ensure!(plain, "{}: logic that is not mapped to a cell", at());
            continue;
        }
        let fields: Vec<&str> = line.split_whitespace().collect();
        let [cell, name, "("] = fields.as_slice() else {
            bail!("{}: neither a declaration, a connection nor a cell", at());
        };
        let cell = cell.trim_start_matches('\\').to_string();
        ensure!(
            instances.insert(name.trim_start_matches('\\').to_string(), cell).is_none(),
            "{}: instance {name} is given twice",
            at()
        );
        in_cell = true;
    }
    ensure!(ended && !in_cell, "the netlist ends before endmodule");
    Ok(instances)
}

// ---------------------------------------------------------------------------
// OpenSTA
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    // the library file OpenSTA linked the cell from, None when unlinked
    pub library: Option<PathBuf>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Timing {
    pub instances: Vec<Instance>,
    // every Warning or Error line of OpenSTA
    pub warnings: Vec<String>,
    // endpoints of the worst max and min paths
    pub max_endpoints: Vec<String>,
    pub min_endpoints: Vec<String>,
}

impl Timing {
    // warnings and unlinked instances
    pub fn check(&self) -> Result<()> {
        let mut problems: Vec<String> =
            self.warnings.iter().map(|line| format!("OpenSTA: {line}")).collect();
        for instance in self.instances.iter().filter(|instance| instance.library.is_none()) {
            problems.push(format!("instance {} of {} is not linked", instance.name, instance.cell));
        }
        if !problems.is_empty() {
            bail!("{}", problems.join("; "));
        }
        Ok(())
    }
}

// Link and time one netlist in one sta session. mapping.tcl is written into
// `folder` beside its log.
pub fn time(
    libraries: &[PathBuf],
    netlist: &Path,
    module: &str,
    clock: Option<&str>,
    folder: &Path,
) -> Result<Timing> {
    ensure!(!libraries.is_empty(), "no library to link with");
    let mut paths = Vec::new();
    for library in libraries {
        let path = std::fs::canonicalize(library)
            .with_context(|| format!("library {} cannot be read", library.display()))?;
        let text = path.to_str().with_context(|| format!("{} is not UTF-8", path.display()))?;
        ensure!(!text.contains(['\n', '\r']), "path {text:?} holds a line break");
        paths.push(text.to_string());
    }
    let netlist = std::fs::canonicalize(netlist)
        .with_context(|| format!("netlist {} cannot be read", netlist.display()))?;
    std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
    std::fs::write(folder.join(TIMING_SCRIPT), TIMING_TCL)?;

    // sta
    let log_path = folder.join(TIMING_LOG);
    let status = logged(
        Command::new("sta")
            .args(["-no_init", "-no_splash", "-exit", TIMING_SCRIPT])
            .env("MAPPING_LIBERTY", paths.join("\n"))
            .env("MAPPING_NETLIST", &netlist)
            .env("MAPPING_MODULE", module)
            .env("MAPPING_CLOCK", clock.unwrap_or("")),
        folder,
        &log_path,
    )
    .context("starting sta (is OpenSTA on PATH?)")?;
    let log = std::fs::read_to_string(&log_path)?;
    if !status.success() {
        let last = log.lines().rev().find(|line| !line.trim().is_empty()).unwrap_or("").trim();
        bail!("sta exited with {status} in {}: {last}", folder.display());
    }
    read_timing(&log, module).with_context(|| format!("reading {}", log_path.display()))
}

// Read the log of mapping.tcl. Warning and Error lines are gathered, and
// with any of them the rest of the log is not judged, since OpenSTA lists
// the pins of a check_setup warning on lines of their own.
fn read_timing(log: &str, module: &str) -> Result<Timing> {
    let warnings: Vec<String> = log
        .lines()
        .map(str::trim)
        .filter(|line| line.starts_with("Warning") || line.starts_with("Error"))
        .map(str::to_string)
        .collect();
    if !warnings.is_empty() {
        let instances = instance_lines(log);
        return Ok(Timing {
            instances,
            warnings,
            max_endpoints: Vec::new(),
            min_endpoints: Vec::new(),
        });
    }

    let mut section = "start";
    let mut instances = Vec::new();
    let mut reports: BTreeMap<&str, String> = BTreeMap::new();
    for (position, raw) in log.lines().enumerate() {
        let line = raw.trim();
        let at = || format!("line {}: {line}", position + 1);
        if line.is_empty() {
            continue;
        }
        let next = match line {
            _ if line == format!("linked {module}") => Some(("start", "linked")),
            "report max" => Some(("linked", "max")),
            "report min" => Some(("max", "min")),
            "mapping end" => Some(("min", "end")),
            _ => None,
        };
        if let Some((before, after)) = next {
            ensure!(section == before, "{}: out of order after {section}", at());
            section = after;
            continue;
        }
        match section {
            "linked" => instances.push(instance_line(line).with_context(at)?),
            "max" | "min" => {
                let text = reports.entry(section).or_default();
                text.push_str(line);
                text.push('\n');
            }
            _ => bail!("{}: unknown line", at()),
        }
    }
    ensure!(section == "end", "the log ends in section {section}, before 'mapping end'");
    ensure!(!instances.is_empty(), "OpenSTA lists no instance");

    let max_endpoints =
        endpoints(reports.get("max").map(String::as_str).unwrap_or("")).context("report max")?;
    let min_endpoints =
        endpoints(reports.get("min").map(String::as_str).unwrap_or("")).context("report min")?;
    Ok(Timing { instances, warnings, max_endpoints, min_endpoints })
}

fn instance_lines(log: &str) -> Vec<Instance> {
    log.lines().filter_map(|line| instance_line(line.trim()).ok()).collect()
}

// "instance NAME CELL FILE", FILE being none when the cell is not linked
fn instance_line(line: &str) -> Result<Instance> {
    let mut fields = line.splitn(4, ' ');
    let (Some("instance"), Some(name), Some(cell), Some(file)) =
        (fields.next(), fields.next(), fields.next(), fields.next())
    else {
        bail!("not an instance line");
    };
    let library = (file != "none").then(|| PathBuf::from(file));
    Ok(Instance { name: name.to_string(), cell: cell.to_string(), library })
}

// endpoints of a report_checks json report, each with a finite slack
fn endpoints(text: &str) -> Result<Vec<String>> {
    ensure!(!text.trim().is_empty(), "the section is empty");
    let report: Value = serde_json::from_str(text).context("the section is not JSON")?;
    let checks = report.get("checks").and_then(Value::as_array).context("no checks list")?;
    ensure!(!checks.is_empty(), "no path is reported");
    let mut endpoints = Vec::new();
    for check in checks {
        let endpoint =
            check.get("endpoint").and_then(Value::as_str).context("a path without endpoint")?;
        let slack = check
            .get("slack")
            .and_then(Value::as_f64)
            .with_context(|| format!("path to {endpoint} without slack"))?;
        ensure!(slack.is_finite(), "path to {endpoint} has slack {slack}");
        endpoints.push(endpoint.to_string());
    }
    Ok(endpoints)
}

// instances and libraries as Yosys wrote them
fn same_instances(mapped: &Mapped, timing: &Timing) -> Result<()> {
    let mut linked = BTreeMap::new();
    for instance in &timing.instances {
        ensure!(
            linked.insert(instance.name.as_str(), instance).is_none(),
            "OpenSTA lists instance {} twice",
            instance.name
        );
    }
    let names: BTreeSet<&str> = mapped.instances.keys().map(String::as_str).collect();
    let linked_names: BTreeSet<&str> = linked.keys().copied().collect();
    ensure!(
        names == linked_names,
        "OpenSTA links instances {linked_names:?}, Yosys wrote {names:?}"
    );
    for (name, cell) in &mapped.instances {
        let instance = linked[name.as_str()];
        ensure!(
            instance.cell == *cell,
            "instance {name} is {cell} in Yosys, {} in OpenSTA",
            instance.cell
        );
        let library = mapped.library_of.get(cell);
        if let (Some(library), Some(linked_library)) = (library, &instance.library) {
            ensure!(
                linked_library == library,
                "instance {name} of {cell} is linked from {}, Yosys took it from {}",
                linked_library.display(),
                library.display()
            );
        }
    }
    Ok(())
}
