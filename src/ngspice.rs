// ---------------------------------------------------------------------------
// ngspice.rs  batch sessions, worker folders and output parsing
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

use anyhow::{Context, Result, bail};

use crate::results::Counts;

// One block of a deck's output: a marker line such as "point 3_4" and the
// "name = value" lines printed after it.
#[derive(Clone, Debug, PartialEq)]
pub struct Record {
    pub kind: String,
    pub id: String,
    pub figures: Vec<(String, f64)>,
}

impl Record {
    // The one value printed under `name`. A missing or repeated figure fails.
    pub fn figure(&self, name: &str) -> Result<f64> {
        let mut found = self.figures.iter().filter(|(key, _)| key == name);
        let Some((_, value)) = found.next() else {
            bail!("{} {} printed no {}", self.kind, self.id, name);
        };
        if found.next().is_some() {
            bail!("{} {} printed {} twice", self.kind, self.id, name);
        }
        if !value.is_finite() {
            bail!("{} {} printed a non-finite {}", self.kind, self.id, name);
        }
        Ok(*value)
    }
}

pub const MARKERS: [&str; 5] = ["point", "trial", "relaxed", "result", "deck"];

// Lines that mean the session went wrong, whatever it printed afterwards.
const FAULTS: [&str; 6] = [
    "error",
    "simulation(s) aborted",
    "timestep too small",
    "singular matrix",
    "no such vector",
    "no convergence",
];

// ngspice can give up on a last step that only rounding has left before
// the stop time ("Timestep too small; time = 5.798e-09, timestep = 2.5e-24"),
// seen when a data edge ends an odd number of picoseconds before the stop
// time of a 2 ps step. The waveform has then reached its stop time, so that
// line and the "simulation(s) aborted" right after it end the transient. Every
// deck still checks on the transient's own record that it reached its stop
// time, and a larger step that fails is a fault as before.
pub const LAST_STEP: f64 = 1e-20;

// The step of a "timestep too small" line, if the line is one.
pub fn rounding_step(lower: &str) -> Option<f64> {
    if !lower.contains("timestep too small") {
        return None;
    }
    let rest = &lower[lower.rfind("timestep =")? + "timestep =".len()..];
    let number: String = rest.trim_start().chars().take_while(|c| !matches!(c, ':' | ',') && !c.is_whitespace()).collect();
    number.parse::<f64>().ok().filter(|step| step.is_finite() && *step > 0.0)
}

// Parse a session's log. Every figure line must be exactly "name = number"
// with a name the caller expects; an expected name followed by anything else
// is a garbled line and fails.
pub fn parse(log: &str, expected: &[&str]) -> Result<Vec<Record>> {
    let mut records: Vec<Record> = Vec::new();
    let mut ended = false;
    let mut dropped: Option<(usize, String)> = None;
    for (number, line) in log.lines().enumerate() {
        let text = line.trim();
        let lower = text.to_ascii_lowercase();
        if let Some(step) = rounding_step(&lower) {
            if step < LAST_STEP {
                if dropped.is_some() {
                    bail!("line {}: ngspice reports 'timestep too small' twice: {}", number + 1, text);
                }
                dropped = Some((number + 1, text.to_string()));
                continue;
            }
        }
        if let Some((line, step)) = &dropped {
            if !text.is_empty() {
                if !lower.contains("simulation(s) aborted") {
                    bail!("line {line}: ngspice reports 'timestep too small' and no 'simulation(s) aborted' follows: {step}");
                }
                dropped = None;
                continue;
            }
        }
        if let Some(fault) = FAULTS.iter().find(|fault| lower.contains(**fault)) {
            bail!("line {}: ngspice reports '{}': {}", number + 1, fault, text);
        }
        let mut words = text.split_whitespace();
        let first = words.next().unwrap_or("");
        if ended && !text.is_empty() && MARKERS.contains(&first) {
            bail!("line {}: output after the deck's last line: {}", number + 1, text);
        }
        if MARKERS.contains(&first) && !text.contains('=') {
            let id = words.collect::<Vec<_>>().join(" ");
            if first == "deck" {
                if id != "end" {
                    bail!("line {}: unknown deck marker {}", number + 1, text);
                }
                ended = true;
                continue;
            }
            if id.is_empty() {
                bail!("line {}: marker without an id: {}", number + 1, text);
            }
            records.push(Record { kind: first.to_string(), id, figures: Vec::new() });
            continue;
        }
        let Some((name, value)) = text.split_once('=') else { continue };
        let name = name.trim();
        if !expected.contains(&name) {
            continue;
        }
        let value_text = value.trim();
        // meas echoes its result as "name = value targ= ... trig= ..."; only
        // the plain print lines are figures
        if value_text.contains("targ") || value_text.contains("trig") || value_text.contains("from") {
            continue;
        }
        let value: f64 = value_text
            .parse()
            .with_context(|| format!("line {}: garbled figure: {}", number + 1, text))?;
        let Some(record) = records.last_mut() else {
            bail!("line {}: figure before any marker: {}", number + 1, text);
        };
        record.figures.push((name.to_string(), value));
    }
    if let Some((line, step)) = dropped {
        bail!("line {line}: ngspice reports 'timestep too small' as the log ends: {step}");
    }
    if !ended {
        bail!("log ends before the deck's last line");
    }
    Ok(records)
}

pub struct Session {
    pub log: String,
    pub counts: Counts,
}

// ngspice takes its thread count from its own num_threads variable and not
// from OMP_NUM_THREADS. A one-off inverter deck of the session of issue 19
// without the line used 12.2 CPU s in 6.9 s of wall time alone, and eight
// copies at once took 59 to 70 s of wall time each; with the line one copy
// used 4.7 CPU s, and eight at once 5.6 to 8.3 s of wall time each.
pub const ONE_THREAD: &str = "set num_threads=1";

// A deck's control block must hold ONE_THREAD.
pub fn check_one_thread(name: &str, deck: &str) -> Result<()> {
    let control = deck.lines().map(str::trim).skip_while(|line| !line.eq_ignore_ascii_case(".control"));
    if !control.take_while(|line| !line.eq_ignore_ascii_case(".endc")).any(|line| line == ONE_THREAD) {
        bail!("deck {name} has no '{ONE_THREAD}' in its control block, so ngspice would take every core");
    }
    Ok(())
}

// Run one deck in a worker's folder as one ngspice batch session on one
// thread. The deck and its log stay in the folder for inspection.
pub fn run(folder: &Path, name: &str, deck: &str, transients: u64) -> Result<Session> {
    check_one_thread(name, deck)?;
    std::fs::create_dir_all(folder)?;
    let deck_path = folder.join(format!("{name}.sp"));
    let log_path = folder.join(format!("{name}.log"));
    std::fs::write(&deck_path, deck)?;
    let log_file = std::fs::File::create(&log_path)?;
    let child = Command::new("ngspice")
        .arg("-b")
        .arg(format!("{name}.sp"))
        .current_dir(folder)
        .stdin(Stdio::null())
        .stdout(log_file.try_clone()?)
        .stderr(log_file)
        .spawn()
        .context("starting ngspice (is it on PATH?)")?;
    let (status, cpu_seconds) = wait_with_usage(child.id())?;
    let log = std::fs::read_to_string(&log_path)?;
    if status != 0 {
        bail!("ngspice exited with status {status} on {}", deck_path.display());
    }
    Ok(Session {
        log,
        counts: Counts { decks: 1, model_loads: 1, transients, cpu_seconds },
    })
}

// Wait for a child and read its CPU time from the kernel's accounting.
fn wait_with_usage(pid: u32) -> Result<(i32, f64)> {
    let mut status: libc::c_int = 0;
    let mut usage: libc::rusage = unsafe { std::mem::zeroed() };
    let waited = unsafe { libc::wait4(pid as libc::pid_t, &mut status, 0, &mut usage) };
    if waited < 0 {
        bail!("wait4 failed: {}", std::io::Error::last_os_error());
    }
    let seconds = |time: libc::timeval| time.tv_sec as f64 + time.tv_usec as f64 * 1e-6;
    let cpu = seconds(usage.ru_utime) + seconds(usage.ru_stime);
    let code = if libc::WIFEXITED(status) { libc::WEXITSTATUS(status) } else { -1 };
    Ok((code, cpu))
}

pub fn worker_folder(runs: &Path) -> PathBuf {
    let index = rayon::current_thread_index().unwrap_or(0);
    runs.join(format!("w{index}"))
}
