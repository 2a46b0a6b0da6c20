// ---------------------------------------------------------------------------
// grid.rs  table indices and their refinement
// ---------------------------------------------------------------------------

use anyhow::{Result, bail};

use crate::interp::bilinear;
use crate::results::Table;

// Geometric spacing from `low` to `high`, both included.
pub fn geometric(low: f64, high: f64, count: usize) -> Result<Vec<f64>> {
    if !(low > 0.0 && high > low && high.is_finite()) || count < 2 {
        bail!("no geometric grid from {low:e} to {high:e} in {count}");
    }
    let ratio = (high / low).powf(1.0 / (count - 1) as f64);
    let mut values: Vec<f64> = (0..count).map(|k| low * ratio.powi(k as i32)).collect();
    values[count - 1] = high;
    Ok(values)
}

// Allowed error of an interpolated value: the larger of a share of the value
// and a fixed time.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bound {
    pub fraction: f64,
    pub absolute: f64,
}

impl Bound {
    pub fn allows(&self, reference: f64) -> f64 {
        (self.fraction * reference.abs()).max(self.absolute)
    }

    pub fn half(&self) -> Bound {
        Bound { fraction: 0.5 * self.fraction, absolute: 0.5 * self.absolute }
    }
}

// The arc bound of signoff's arcs check, 5 % or 2 ps.
pub const ARC_BOUND: Bound = Bound { fraction: 0.05, absolute: 2e-12 };

// Midpoint of every interval of an axis.
pub fn midpoints(axis: &[f64]) -> Vec<f64> {
    axis.windows(2).map(|pair| 0.5 * (pair[0] + pair[1])).collect()
}

// A centre point of the table, with its interval and its measured value.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Centre {
    pub i: usize,
    pub j: usize,
    pub x: f64,
    pub y: f64,
    pub measured: f64,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct CentreError {
    pub centre: Centre,
    pub interpolated: f64,
    pub error: f64,
    // error over the bound at this value; above 1 is a miss
    pub ratio: f64,
}

pub fn centre_errors(table: &Table, centres: &[Centre], bound: Bound) -> Result<Vec<CentreError>> {
    centres
        .iter()
        .map(|centre| {
            if !centre.measured.is_finite() {
                bail!("centre ({}, {}) has no finite value", centre.i, centre.j);
            }
            let interpolated = bilinear(table, centre.x, centre.y)?;
            let error = (interpolated - centre.measured).abs();
            Ok(CentreError {
                centre: *centre,
                interpolated,
                error,
                ratio: error / bound.allows(centre.measured),
            })
        })
        .collect()
}

// The worst of a set of errors by ratio; ties keep the first.
pub fn worst(errors: &[CentreError]) -> Option<CentreError> {
    errors.iter().copied().fold(None, |best, next| match best {
        Some(current) if current.ratio >= next.ratio => Some(current),
        _ => Some(next),
    })
}

// Insert the midpoints of the named intervals into an axis, keeping at most
// `limit` indices. Intervals are taken worst first.
pub fn insert(axis: &[f64], intervals: &[usize], limit: usize) -> Vec<f64> {
    let mut out = axis.to_vec();
    for &interval in intervals {
        if out.len() >= limit {
            break;
        }
        let mid = 0.5 * (axis[interval] + axis[interval + 1]);
        if !out.iter().any(|value| (value - mid).abs() <= 1e-9 * mid.abs()) {
            out.push(mid);
        }
    }
    out.sort_by(|a, b| a.partial_cmp(b).unwrap());
    out
}

pub fn position(axis: &[f64], value: f64) -> Option<usize> {
    axis.iter().position(|x| (x - value).abs() <= 1e-9 * value.abs().max(1e-30))
}
