// ---------------------------------------------------------------------------
// verdict.rs  tests of .ci/verdict, the CI reading of signoff
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::Command;

// A folder with a pending list and a stand-in signoff that prints `last`
// and exits with `status`.
fn project(name: &str, pending: Option<&str>, last: &str, status: i32) -> PathBuf {
    let root = std::env::temp_dir().join(format!("paceline-verdict-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&root);
    std::fs::create_dir_all(root.join("signoff")).unwrap();
    std::fs::create_dir_all(root.join("bin")).unwrap();
    if let Some(text) = pending {
        std::fs::write(root.join("signoff/pending"), text).unwrap();
    }
    let stub = root.join("bin/signoff");
    std::fs::write(&stub, format!("#!/bin/sh\necho 'PASS  arcs'\necho '{last}'\nexit {status}\n")).unwrap();
    Command::new("chmod").arg("+x").arg(&stub).status().unwrap();
    root
}

fn verdict(root: &Path) -> bool {
    let script = crate::root().join(".ci/verdict");
    let path = format!("{}:{}", root.join("bin").display(), std::env::var("PATH").unwrap());
    Command::new("bash")
        .arg(script)
        .arg("signoff/stub.toml")
        .current_dir(root)
        .env("PATH", path)
        .output()
        .unwrap()
        .status
        .success()
}

const ROWS: &str = "# comment\nrelease:cell:sky130_fd_sc_hd__a21oi_1   not built yet\n";

#[test]
fn pass_and_open_are_accepted() {
    assert!(verdict(&project("pass", Some(ROWS), "SIGNOFF PASS paceline", 0)));
    assert!(verdict(&project("open", Some(ROWS), "SIGNOFF OPEN paceline: 1 pending", 0)));
}

#[test]
fn fail_error_and_missing_verdicts_fail() {
    assert!(!verdict(&project("fail", Some(ROWS), "SIGNOFF FAIL paceline", 1)));
    assert!(!verdict(&project("error", Some(ROWS), "SIGNOFF ERROR paceline", 2)));
    assert!(!verdict(&project("partial", Some(ROWS), "SIGNOFF PARTIAL paceline", 0)));
    assert!(!verdict(&project("none", Some(ROWS), "signoff crashed", 0)));
    // a pass line with a non-zero exit is no pass
    assert!(!verdict(&project("status", Some(ROWS), "SIGNOFF PASS paceline", 3)));
}

#[test]
fn missing_pending_list_fails() {
    assert!(!verdict(&project("nolist", None, "SIGNOFF PASS paceline", 0)));
}

#[test]
fn accuracy_gate_on_the_list_fails() {
    for row in [
        "paceline:reference:tt_025C_1v80   kit median 30 %",
        "paceline:gate:unseen   worst 6 %",
        "release:unseen-points   worst 6 %",
        "release:timed-paths   worst 12 %",
    ] {
        let text = format!("{ROWS}{row}\n");
        assert!(!verdict(&project("gate", Some(&text), "SIGNOFF OPEN paceline", 0)), "{row}");
    }
    // an unbuilt step whose name is not a gate stays allowed
    let text = format!("{ROWS}release:step:montecarlo   not built yet\n");
    assert!(verdict(&project("step", Some(&text), "SIGNOFF OPEN paceline", 0)));
}

// The stand-in fails every configuration whose name holds "bad".
fn run_configs(name: &str, configs: &[&str]) -> bool {
    let root = project(name, Some(ROWS), "unused", 0);
    let stub = root.join("bin/signoff");
    std::fs::write(&stub, "#!/bin/sh\ncase \"$2\" in\n  *bad*) echo 'SIGNOFF FAIL stub'; exit 1;;\n  *) echo 'SIGNOFF PASS stub';;\nesac\n").unwrap();
    let path = format!("{}:{}", root.join("bin").display(), std::env::var("PATH").unwrap());
    Command::new("bash").arg(crate::root().join(".ci/verdict")).args(configs).current_dir(&root).env("PATH", path).output().unwrap().status.success()
}

#[test]
fn every_configuration_must_pass_in_either_order() {
    assert!(run_configs("both", &["signoff/paceline.toml", "signoff/paceline-corners.toml"]));
    assert!(!run_configs("second", &["signoff/paceline.toml", "signoff/bad.toml"]));
    assert!(!run_configs("first", &["signoff/bad.toml", "signoff/paceline.toml"]));
}
