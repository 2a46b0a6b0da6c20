// ---------------------------------------------------------------------------
// interp.rs  bilinear table lookup
// ---------------------------------------------------------------------------

use anyhow::{Result, bail};

use crate::results::Table;

// Interval of `axis` that holds `value`: the lower index of the pair.
fn interval(axis: &[f64], value: f64) -> Result<usize> {
    let last = axis.len() - 1;
    if !value.is_finite() || value < axis[0] || value > axis[last] {
        bail!("{value:e} lies outside the index {:e} to {:e}", axis[0], axis[last]);
    }
    if last == 0 {
        return Ok(0);
    }
    Ok(axis.windows(2).position(|pair| value <= pair[1]).unwrap_or(last - 1).min(last - 1))
}

// Bilinear interpolation inside the table, as a lookup between grid points.
pub fn bilinear(table: &Table, x: f64, y: f64) -> Result<f64> {
    table.check()?;
    if table.index_1.len() < 2 || table.index_2.len() < 2 {
        bail!("bilinear lookup needs two indices on each axis");
    }
    let i = interval(&table.index_1, x)?;
    let j = interval(&table.index_2, y)?;
    let (x0, x1) = (table.index_1[i], table.index_1[i + 1]);
    let (y0, y1) = (table.index_2[j], table.index_2[j + 1]);
    let u = (x - x0) / (x1 - x0);
    let v = (y - y0) / (y1 - y0);
    let values = &table.values;
    Ok((1.0 - u) * (1.0 - v) * values[i][j]
        + u * (1.0 - v) * values[i + 1][j]
        + (1.0 - u) * v * values[i][j + 1]
        + u * v * values[i + 1][j + 1])
}
