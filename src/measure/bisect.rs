// ---------------------------------------------------------------------------
// bisect.rs  pass/fail bisection of a data-to-clock offset
// ---------------------------------------------------------------------------

use anyhow::{Result, bail};

// The deck runs this search in the ngspice control language. Rust keeps the
// same machine so that the trial log of every point can be replayed and
// checked, and so the search itself has unit tests.

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bracket {
    // offset expected to pass
    pub pass: f64,
    // offset expected to fail
    pub fail: f64,
    pub halvings: u32,
}

pub const MAX_WIDENINGS: u32 = 3;
// later points of a row: plus and minus 16 ps about the predicted value,
// halved down to a 0.5 ps bracket
pub const WARM_HALF_WIDTH: f64 = 16e-12;
pub const WARM_HALVINGS: u32 = 6;
pub const WIDEN_FACTOR: f64 = 4.0;
// each widening by four adds two halvings, so the resolution is kept
pub const HALVINGS_PER_WIDENING: u32 = 2;

#[derive(Clone, Copy, Debug, PartialEq)]
enum Phase {
    CheckPass,
    CheckFail,
    Halve,
}

#[derive(Clone, Debug)]
pub struct Search {
    pass: f64,
    fail: f64,
    halvings_left: u32,
    widenings: u32,
    phase: Phase,
    done: bool,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Trial {
    pub offset: f64,
    pub pass: bool,
}

impl Search {
    pub fn new(bracket: Bracket) -> Result<Search> {
        if !(bracket.pass.is_finite() && bracket.fail.is_finite()) || bracket.pass == bracket.fail {
            bail!("bracket {:?} is empty or not finite", bracket);
        }
        Ok(Search {
            pass: bracket.pass,
            fail: bracket.fail,
            halvings_left: bracket.halvings,
            widenings: 0,
            phase: Phase::CheckPass,
            done: false,
        })
    }

    // true while the next trial checks the pass end of a new bracket
    pub fn starts_bracket(&self) -> bool {
        !self.done && self.phase == Phase::CheckPass
    }

    // pass and fail ends of the present bracket
    pub fn ends(&self) -> (f64, f64) {
        (self.pass, self.fail)
    }

    // offset of the next trial, or None once the search has converged
    pub fn next_offset(&self) -> Option<f64> {
        if self.done {
            return None;
        }
        Some(match self.phase {
            Phase::CheckPass => self.pass,
            Phase::CheckFail => self.fail,
            Phase::Halve => 0.5 * (self.pass + self.fail),
        })
    }

    pub fn record(&mut self, pass: bool) -> Result<()> {
        let Some(offset) = self.next_offset() else {
            bail!("trial recorded after the search converged");
        };
        match self.phase {
            Phase::CheckPass if pass => self.phase = Phase::CheckFail,
            Phase::CheckFail if !pass => {
                self.phase = Phase::Halve;
                self.done = self.halvings_left == 0;
            }
            Phase::CheckPass | Phase::CheckFail => self.widen()?,
            Phase::Halve => {
                if pass {
                    self.pass = offset;
                } else {
                    self.fail = offset;
                }
                self.halvings_left -= 1;
                self.done = self.halvings_left == 0;
            }
        }
        Ok(())
    }

    fn widen(&mut self) -> Result<()> {
        if self.widenings == MAX_WIDENINGS {
            bail!(
                "no bracket after {} widenings (pass end {:.4e}, fail end {:.4e})",
                MAX_WIDENINGS,
                self.pass,
                self.fail
            );
        }
        let centre = 0.5 * (self.pass + self.fail);
        self.pass = centre + WIDEN_FACTOR * (self.pass - centre);
        self.fail = centre + WIDEN_FACTOR * (self.fail - centre);
        self.widenings += 1;
        self.halvings_left += HALVINGS_PER_WIDENING;
        self.phase = Phase::CheckPass;
        Ok(())
    }

    // the passing end of the final bracket
    pub fn result(&self) -> Result<f64> {
        if !self.done {
            bail!("search has not converged");
        }
        Ok(self.pass)
    }

    pub fn widenings(&self) -> u32 {
        self.widenings
    }

    pub fn width(&self) -> f64 {
        (self.pass - self.fail).abs()
    }
}

// Drive a search with an oracle; used by tests and by the replay below.
pub fn run<F: FnMut(f64) -> Result<bool>>(bracket: Bracket, mut oracle: F) -> Result<(f64, Vec<Trial>)> {
    let mut search = Search::new(bracket)?;
    let mut trials = Vec::new();
    while let Some(offset) = search.next_offset() {
        let pass = oracle(offset)?;
        trials.push(Trial { offset, pass });
        search.record(pass)?;
    }
    Ok((search.result()?, trials))
}

// Replay the trials that a deck logged for one point. Each logged offset must
// be the one this machine asks for next, and the log must end at convergence.
pub fn replay(bracket: Bracket, trials: &[Trial]) -> Result<f64> {
    replay_checked(bracket, trials, |_, _| Ok(()))
}

// As replay, with `check` called on the search before each trial is recorded.
pub fn replay_checked<F: FnMut(usize, &Search) -> Result<()>>(bracket: Bracket, trials: &[Trial], mut check: F) -> Result<f64> {
    let mut search = Search::new(bracket)?;
    for (number, trial) in trials.iter().enumerate() {
        let Some(expected) = search.next_offset() else {
            bail!("trial {} logged after convergence", number + 1);
        };
        let tolerance = 1e-6 * expected.abs().max(search.width()).max(1e-15);
        if (trial.offset - expected).abs() > tolerance {
            bail!(
                "trial {} ran at {:.6e} where the search asks for {:.6e}",
                number + 1,
                trial.offset,
                expected
            );
        }
        check(number, &search)?;
        search.record(trial.pass)?;
    }
    if search.next_offset().is_some() {
        bail!("log ends after {} trials before the search converged", trials.len());
    }
    search.result()
}

// ---------------------------------------------------------------------------
// Warm brackets
// ---------------------------------------------------------------------------

// Factor k of the prediction v[c-1] + k (v[c-1] - v[c-2]) for column c of a
// row: a straight line through the two points before it in the logarithm
// of the row's index, which is k = 1 on a geometric axis.
pub fn extrapolation(axis: &[f64], column: usize) -> Result<f64> {
    if column < 2 || column >= axis.len() {
        bail!("no extrapolation for column {column} of an axis of {}", axis.len());
    }
    let (a, b, c) = (axis[column - 2], axis[column - 1], axis[column]);
    if !(a > 0.0 && b > a && c > b && c.is_finite()) {
        bail!("axis {axis:?} is not positive and increasing");
    }
    Ok((c / b).ln() / (b / a).ln())
}

// Value predicted for column `column` from the results before it in the row.
pub fn predict(axis: &[f64], before: &[f64], column: usize) -> Result<f64> {
    if column == 0 || before.len() < column {
        bail!("column {column} has {} results before it", before.len());
    }
    if before[..column].iter().any(|value| !value.is_finite()) {
        bail!("a result before column {column} is not finite");
    }
    let last = before[column - 1];
    if column == 1 {
        return Ok(last);
    }
    let k = extrapolation(axis, column)?;
    Ok(last + k * (last - before[column - 2]))
}

// Bracket about a value predicted by a fit or by the row before: plus and
// minus the larger of 8 ps and the point's bound, halved down to 0.5 ps.
pub fn about(prediction: f64) -> Result<Bracket> {
    let half = crate::measure::surface::half_width(prediction)?;
    Ok(Bracket { pass: prediction + half, fail: prediction - half, halvings: crate::measure::surface::halvings(half) })
}

// Bracket of a later point of the first row about its prediction.
pub fn warm(prediction: f64) -> Result<Bracket> {
    if !prediction.is_finite() {
        bail!("prediction {prediction} is not finite");
    }
    Ok(Bracket { pass: prediction + WARM_HALF_WIDTH, fail: prediction - WARM_HALF_WIDTH, halvings: WARM_HALVINGS })
}
