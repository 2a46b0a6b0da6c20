// ---------------------------------------------------------------------------
// progress.rs  one line to standard error as each deck ends
// ---------------------------------------------------------------------------

use std::io::Write;
use std::sync::Mutex;

use crate::results::Counts;

// Decks count over the pass; transients and CPU minutes over the whole step,
// since the step's total is what a CI log is read for.
pub struct Progress {
    step: String,
    library: String,
    pass: String,
    total: usize,
    done: usize,
    counts: Counts,
}

impl Progress {
    pub fn new(step: &str, library: &str) -> Progress {
        Progress { step: step.to_string(), library: library.to_string(), pass: String::new(), total: 0, done: 0, counts: Counts::default() }
    }

    pub fn start(&mut self, pass: &str, total: usize) {
        self.pass = pass.to_string();
        self.total = total;
        self.done = 0;
    }

    // The line of one finished deck; a deck that failed brings no counts.
    pub fn finish(&mut self, cell: &str, counts: &Counts) -> String {
        self.done += 1;
        self.counts.add(counts);
        let short = cell.strip_prefix(&self.library).and_then(|rest| rest.strip_prefix("__")).unwrap_or(cell);
        format!(
            "{}: {} {}, deck {} of {}, {short}, {} transients, {:.1} CPU minutes",
            self.step,
            self.library,
            self.pass,
            self.done,
            self.total,
            self.counts.transients,
            self.counts.cpu_seconds / 60.0
        )
    }

    pub fn done(&self) -> usize {
        self.done
    }

    pub fn counts(&self) -> &Counts {
        &self.counts
    }
}

// Print the line of a finished deck. The lock is held through the write so
// that lines of parallel workers come out whole and in the order counted.
pub fn report(progress: &Mutex<Progress>, cell: &str, counts: &Counts) {
    let mut progress = progress.lock().unwrap();
    let line = progress.finish(cell, counts) + "\n";
    let _ = std::io::stderr().write_all(line.as_bytes());
}
