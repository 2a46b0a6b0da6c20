// ---------------------------------------------------------------------------
// surface.rs  fitted constraint surfaces and their written grids
// ---------------------------------------------------------------------------

use anyhow::{Result, bail, ensure};

use crate::interp::bilinear;
use crate::measure::grid::{ARC_BOUND, Bound};
use crate::results::Table;

// ---------------------------------------------------------------------------
// Limits
// ---------------------------------------------------------------------------

// measured grid of every side state, clock by data slews in seconds
pub const MEASURED_CLOCKS: [f64; 6] = [0.01e-9, 0.035e-9, 0.122e-9, 0.429e-9, 0.802e-9, 1.5e-9];
pub const MEASURED_DATA: [f64; 5] = [0.01e-9, 0.035e-9, 0.122e-9, 0.429e-9, 1.5e-9];
// a not-a-knot spline needs four knots
pub const MIN_INDICES: usize = 4;
// the written grid follows the fit this closely
pub const WRITTEN_DEPARTURE: f64 = 0.1e-12;
pub const MESH: usize = 8;
pub const MAX_WRITTEN: usize = 48;
// a bracket about a predicted value is at least this wide on each side,
// and is halved down to RESOLUTION
pub const MIN_HALF_WIDTH: f64 = 8e-12;
pub const RESOLUTION: f64 = 0.5e-12;

// ---------------------------------------------------------------------------
// One-dimensional spline
// ---------------------------------------------------------------------------

// Not-a-knot cubic spline through (t, y), t strictly increasing.
#[derive(Clone, Debug)]
pub struct Spline {
    knots: Vec<f64>,
    values: Vec<f64>,
    // second derivatives at the knots
    curvature: Vec<f64>,
}

impl Spline {
    pub fn new(knots: &[f64], values: &[f64]) -> Result<Spline> {
        let n = knots.len();
        ensure!(n == values.len(), "{n} knots for {} values", values.len());
        ensure!(n >= MIN_INDICES, "a not-a-knot spline needs {MIN_INDICES} knots, got {n}");
        ensure!(knots.iter().chain(values).all(|v| v.is_finite()), "a knot or value is not finite");
        ensure!(knots.windows(2).all(|pair| pair[1] > pair[0]), "knots {knots:?} are not strictly increasing");

        let h: Vec<f64> = knots.windows(2).map(|pair| pair[1] - pair[0]).collect();
        let slope: Vec<f64> = (0..n - 1).map(|i| (values[i + 1] - values[i]) / h[i]).collect();
        let mut matrix = vec![vec![0.0; n]; n];
        let mut rhs = vec![0.0; n];

        // third derivative continuous across the second and the last but one knot
        matrix[0][0] = h[1];
        matrix[0][1] = -(h[0] + h[1]);
        matrix[0][2] = h[0];
        matrix[n - 1][n - 3] = h[n - 2];
        matrix[n - 1][n - 2] = -(h[n - 3] + h[n - 2]);
        matrix[n - 1][n - 1] = h[n - 3];
        for i in 1..n - 1 {
            matrix[i][i - 1] = h[i - 1];
            matrix[i][i] = 2.0 * (h[i - 1] + h[i]);
            matrix[i][i + 1] = h[i];
            rhs[i] = 6.0 * (slope[i] - slope[i - 1]);
        }
        let curvature = solve(matrix, rhs)?;
        Ok(Spline { knots: knots.to_vec(), values: values.to_vec(), curvature })
    }

    pub fn value(&self, t: f64) -> Result<f64> {
        let (i, t) = match locate(&self.knots, &self.values, t)? {
            Located::Knot(value) => return Ok(value),
            Located::Interval(i, t) => (i, t),
        };
        let h = self.knots[i + 1] - self.knots[i];
        let (a, b) = (self.knots[i + 1] - t, t - self.knots[i]);
        let (m0, m1) = (self.curvature[i], self.curvature[i + 1]);
        Ok(m0 * a * a * a / (6.0 * h)
            + m1 * b * b * b / (6.0 * h)
            + (self.values[i] / h - m0 * h / 6.0) * a
            + (self.values[i + 1] / h - m1 * h / 6.0) * b)
    }
}

// Where `t` lies among the knots of a one-dimensional fit: on a knot, whose
// value is returned as it was measured, or in the interval from knot i,
// with `t` clamped into the span against rounding.
pub enum Located {
    Knot(f64),
    Interval(usize, f64),
}

pub fn locate(knots: &[f64], values: &[f64], t: f64) -> Result<Located> {
    let n = knots.len();
    ensure!(n >= 2 && values.len() == n, "a fit of {n} knots and {} values", values.len());
    let (first, last) = (knots[0], knots[n - 1]);
    let slack = 1e-12 * (last - first).abs().max(1.0);
    if !t.is_finite() || t < first - slack || t > last + slack {
        bail!("{t} lies outside the fitted span {first} to {last}");
    }
    if let Some(i) = knots.iter().position(|knot| *knot == t) {
        return Ok(Located::Knot(values[i]));
    }
    let t = t.clamp(first, last);
    Ok(Located::Interval(knots.windows(2).position(|pair| t <= pair[1]).unwrap_or(n - 2), t))
}

// Gaussian elimination with partial pivoting on a small dense system.
fn solve(mut matrix: Vec<Vec<f64>>, mut rhs: Vec<f64>) -> Result<Vec<f64>> {
    let n = rhs.len();
    for column in 0..n {
        let pivot = (column..n)
            .max_by(|a, b| matrix[*a][column].abs().total_cmp(&matrix[*b][column].abs()))
            .unwrap_or(column);
        if !(matrix[pivot][column].abs() > 0.0) {
            bail!("spline system is singular");
        }
        matrix.swap(column, pivot);
        rhs.swap(column, pivot);
        for row in column + 1..n {
            let factor = matrix[row][column] / matrix[column][column];
            for k in column..n {
                matrix[row][k] -= factor * matrix[column][k];
            }
            rhs[row] -= factor * rhs[column];
        }
    }
    let mut out = vec![0.0; n];
    for row in (0..n).rev() {
        let sum: f64 = (row + 1..n).map(|k| matrix[row][k] * out[k]).sum();
        out[row] = (rhs[row] - sum) / matrix[row][row];
    }
    ensure!(out.iter().all(|v| v.is_finite()), "spline system gave a non-finite curvature");
    Ok(out)
}

// ---------------------------------------------------------------------------
// Fitted surface
// ---------------------------------------------------------------------------

// Tensor product of not-a-knot splines in the logarithm of both slews,
// along the data slew and then along the clock slew, through every value of
// one side state. It covers exactly the measured span.
#[derive(Clone, Debug)]
pub struct Surface {
    pub clocks: Vec<f64>,
    pub data: Vec<f64>,
    pub values: Vec<Vec<f64>>,
    log_clocks: Vec<f64>,
    rows: Vec<Spline>,
}

impl Surface {
    pub fn fit(table: &Table) -> Result<Surface> {
        table.check()?;
        for (name, axis) in [("clock", &table.index_1), ("data", &table.index_2)] {
            ensure!(axis.len() >= MIN_INDICES, "{name} slew axis has {} measured indices, a fit needs {MIN_INDICES}", axis.len());
            ensure!(axis[0] > 0.0, "{name} slew axis starts at {:e}", axis[0]);
        }
        let log_data: Vec<f64> = table.index_2.iter().map(|v| v.ln()).collect();
        let rows = table.values.iter().map(|row| Spline::new(&log_data, row)).collect::<Result<Vec<_>>>()?;
        Ok(Surface {
            clocks: table.index_1.clone(),
            data: table.index_2.clone(),
            values: table.values.clone(),
            log_clocks: table.index_1.iter().map(|v| v.ln()).collect(),
            rows,
        })
    }

    pub fn value(&self, clock: f64, data: f64) -> Result<f64> {
        if !(clock > 0.0 && data > 0.0) {
            bail!("slews ({clock:e}, {data:e}) are not positive");
        }
        let column = self.rows.iter().map(|row| row.value(data.ln())).collect::<Result<Vec<f64>>>()?;
        let value = Spline::new(&self.log_clocks, &column)?.value(clock.ln())?;
        ensure!(value.is_finite(), "fitted value at ({clock:e}, {data:e}) is not finite");
        Ok(value)
    }
}

// Larger of the side states' fits at a point.
pub fn larger(fits: &[Surface], clock: f64, data: f64) -> Result<f64> {
    ensure!(!fits.is_empty(), "no side state to take the larger of");
    let mut best = f64::NEG_INFINITY;
    for fit in fits {
        best = best.max(fit.value(clock, data)?);
    }
    Ok(best)
}

// ---------------------------------------------------------------------------
// Written grid
// ---------------------------------------------------------------------------

fn log_mid(low: f64, high: f64) -> f64 {
    (low * high).sqrt()
}

// Points of a mesh of MESH sub-intervals in the logarithm, ends included.
fn mesh(low: f64, high: f64) -> Vec<f64> {
    let ratio = (high / low).ln();
    (0..=MESH).map(|k| if k == MESH { high } else { low * (ratio * k as f64 / MESH as f64).exp() }).collect()
}

// The larger of the fits, kept for every point asked once, because the
// mesh of a cell that no insertion touched is asked again each round.
struct Larger<'a> {
    fits: &'a [Surface],
    known: std::collections::HashMap<(u64, u64), f64>,
}

impl Larger<'_> {
    fn value(&mut self, clock: f64, data: f64) -> Result<f64> {
        if let Some(value) = self.known.get(&bits(clock, data)) {
            return Ok(*value);
        }
        let value = larger(self.fits, clock, data)?;
        self.known.insert(bits(clock, data), value);
        Ok(value)
    }
}

fn table_on(fits: &mut Larger, clocks: &[f64], data: &[f64]) -> Result<Table> {
    let mut values = Vec::new();
    for clock in clocks {
        values.push(data.iter().map(|slew| fits.value(*clock, *slew)).collect::<Result<Vec<f64>>>()?);
    }
    Ok(Table { index_1: clocks.to_vec(), index_2: data.to_vec(), values })
}

// The cell of the largest departure of bilinear lookup in `table` from the
// fits, on the mesh of every cell, with that departure and the worst
// departure of the fits in that cell from a straight line along each axis
// alone, which says which axis to split.
struct Departure {
    clock_interval: usize,
    data_interval: usize,
    lookup: f64,
    along_clock: f64,
    along_data: f64,
}

fn worst_cell(table: &Table, fits: &mut Larger) -> Result<Departure> {
    let (clocks, data) = (&table.index_1, &table.index_2);
    let mut worst = Departure { clock_interval: 0, data_interval: 0, lookup: -1.0, along_clock: 0.0, along_data: 0.0 };
    for i in 0..clocks.len() - 1 {
        let clock_mesh = mesh(clocks[i], clocks[i + 1]);
        for j in 0..data.len() - 1 {
            let data_mesh = mesh(data[j], data[j + 1]);
            let mut surface = Vec::with_capacity(clock_mesh.len());
            for clock in &clock_mesh {
                surface.push(data_mesh.iter().map(|slew| fits.value(*clock, *slew)).collect::<Result<Vec<f64>>>()?);
            }
            let mut cell = Departure { clock_interval: i, data_interval: j, lookup: 0.0, along_clock: 0.0, along_data: 0.0 };
            for (a, clock) in clock_mesh.iter().enumerate() {
                let u = (clock - clocks[i]) / (clocks[i + 1] - clocks[i]);
                for (b, slew) in data_mesh.iter().enumerate() {
                    let v = (slew - data[j]) / (data[j + 1] - data[j]);
                    let fitted = surface[a][b];
                    let straight_clock = (1.0 - u) * surface[0][b] + u * surface[MESH][b];
                    let straight_data = (1.0 - v) * surface[a][0] + v * surface[a][MESH];
                    cell.along_clock = cell.along_clock.max((fitted - straight_clock).abs());
                    cell.along_data = cell.along_data.max((fitted - straight_data).abs());
                    let corners = &table.values;
                    let lookup = (1.0 - u) * (1.0 - v) * corners[i][j] + u * (1.0 - v) * corners[i + 1][j] + (1.0 - u) * v * corners[i][j + 1] + u * v * corners[i + 1][j + 1];
                    cell.lookup = cell.lookup.max((lookup - fitted).abs());
                }
            }
            if cell.lookup > worst.lookup {
                worst = cell;
            }
        }
    }
    Ok(worst)
}

// A written grid whose departure from the fits leaves no allowed error at a
// centre, which is a miss of its table and not a failed measurement.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct GridMiss {
    pub departure: f64,
    pub at: f64,
}

impl std::fmt::Display for GridMiss {
    fn fmt(&self, formatter: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(
            formatter,
            "written grid departs {:.3} ps from the fit at {MAX_WRITTEN} indices an axis, which leaves no allowed error at a centre of {:.2} ps",
            self.departure * 1e12,
            self.at * 1e12
        )
    }
}

impl std::error::Error for GridMiss {}

// A written table and the largest departure of its bilinear lookup from the
// fits on the mesh, which is within WRITTEN_DEPARTURE unless the index cap
// stopped the insertions.
#[derive(Clone, Debug, PartialEq)]
pub struct Written {
    pub table: Table,
    pub departure: f64,
    pub capped: bool,
}

// The written table of a check and edge: the measured indices of all side
// states, plus log midpoints inserted in the cell of the largest departure
// first until bilinear lookup follows the larger of the fits within
// WRITTEN_DEPARTURE, or until an insertion would pass MAX_WRITTEN indices on
// its axis.
pub fn written(fits: &[Surface]) -> Result<Written> {
    ensure!(!fits.is_empty(), "no side state to write");
    let mut larger = Larger { fits, known: std::collections::HashMap::new() };
    let mut clocks: Vec<f64> = Vec::new();
    let mut data: Vec<f64> = Vec::new();
    for fit in fits {
        clocks.extend(&fit.clocks);
        data.extend(&fit.data);
    }
    for axis in [&mut clocks, &mut data] {
        axis.sort_by(f64::total_cmp);
        axis.dedup_by(|a, b| (*a - *b).abs() <= 1e-9 * b.abs());
    }
    loop {
        let table = table_on(&mut larger, &clocks, &data)?;
        let worst = worst_cell(&table, &mut larger)?;
        if worst.lookup <= WRITTEN_DEPARTURE {
            return Ok(Written { table, departure: worst.lookup, capped: false });
        }
        let on_clock = worst.along_clock >= worst.along_data;
        let (axis, at) = if on_clock { (&mut clocks, worst.clock_interval) } else { (&mut data, worst.data_interval) };
        if axis.len() >= MAX_WRITTEN {
            return Ok(Written { table, departure: worst.lookup, capped: true });
        }
        let mid = log_mid(axis[at], axis[at + 1]);
        axis.insert(at + 1, mid);
    }
}

// ---------------------------------------------------------------------------
// Centres
// ---------------------------------------------------------------------------

// Centre of every cell of a measured grid, in the logarithm of both slews.
pub fn centres(clocks: &[f64], data: &[f64]) -> Vec<(f64, f64)> {
    let mut out = Vec::new();
    for pair in clocks.windows(2) {
        for column in data.windows(2) {
            out.push((log_mid(pair[0], pair[1]), log_mid(column[0], column[1])));
        }
    }
    out
}

// Error allowed at a centre whose written value is `written`: the arc
// bound less the resolution of a measured point and the written grid's
// departure from the fits, at least WRITTEN_DEPARTURE.
pub fn allowed(written: f64) -> Result<f64> {
    allowed_by(written, WRITTEN_DEPARTURE, ARC_BOUND)
}

pub fn allowed_by(written: f64, departure: f64, bound: Bound) -> Result<f64> {
    ensure!(written.is_finite() && departure.is_finite(), "written value {written} or departure {departure} is not finite");
    let allowed = bound.allows(written) - RESOLUTION - departure.max(WRITTEN_DEPARTURE);
    if !(allowed > 0.0) {
        return Err(GridMiss { departure, at: written }.into());
    }
    Ok(allowed)
}

// Two trials of one side state at a centre: at the written value plus the
// allowed error, and less it. The lower trial runs only when the upper
// one passed.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Trials {
    pub upper: bool,
    pub lower: Option<bool>,
}

// A centre passes when every side state passes at the written value plus
// the allowed error and at least one fails at it less the allowed error,
// which places the larger true value within the allowed error.
pub fn centre_passes(states: &[Trials]) -> Result<bool> {
    ensure!(!states.is_empty(), "no side state was tried at the centre");
    let mut lower_failed = false;
    for state in states {
        if !state.upper {
            return Ok(false);
        }
        match state.lower {
            Some(false) => lower_failed = true,
            Some(true) => {}
            None => bail!("a side state passed its upper trial and has no lower one"),
        }
    }
    Ok(lower_failed)
}

// Bracket of a point predicted at `prediction`: plus and minus the larger
// of MIN_HALF_WIDTH and the point's bound, halved down to RESOLUTION.
pub fn half_width(prediction: f64) -> Result<f64> {
    ensure!(prediction.is_finite(), "prediction {prediction} is not finite");
    Ok(ARC_BOUND.allows(prediction).max(MIN_HALF_WIDTH))
}

pub fn halvings(half_width: f64) -> u32 {
    let mut width = 2.0 * half_width;
    let mut count = 0;
    while width > RESOLUTION * (1.0 + 1e-6) {
        width *= 0.5;
        count += 1;
    }
    count
}

// ---------------------------------------------------------------------------
// Side-state tables of one written table
// ---------------------------------------------------------------------------

fn bits(clock: f64, data: f64) -> (u64, u64) {
    (clock.to_bits(), data.to_bits())
}

fn holds(axis: &[f64], value: f64) -> bool {
    axis.iter().any(|index| (index - value).abs() <= 1e-9 * value.abs())
}

// Measured indices and values of one side state.
#[derive(Clone, Debug, Default)]
pub struct StateGrid {
    pub clocks: Vec<f64>,
    pub data: Vec<f64>,
    pub values: std::collections::BTreeMap<(u64, u64), f64>,
    // trial outcomes at the centres of the present check
    pub trials: std::collections::BTreeMap<(u64, u64), Trials>,
}

impl StateGrid {
    pub fn table(&self) -> Result<Table> {
        let mut values = Vec::new();
        for clock in &self.clocks {
            let mut row = Vec::new();
            for data in &self.data {
                let value = self
                    .values
                    .get(&bits(*clock, *data))
                    .ok_or_else(|| anyhow::anyhow!("no measured value at clock slew {clock:e} data slew {data:e}"))?;
                row.push(*value);
            }
            values.push(row);
        }
        let table = Table { index_1: self.clocks.clone(), index_2: self.data.clone(), values };
        table.check()?;
        Ok(table)
    }

    // grid points without a value
    pub fn unmeasured(&self) -> Vec<(f64, f64)> {
        let mut out = Vec::new();
        for clock in &self.clocks {
            for data in &self.data {
                if !self.values.contains_key(&bits(*clock, *data)) {
                    out.push((*clock, *data));
                }
            }
        }
        out
    }
}

// A centre of the present check, with the written value and the allowed
// error that its trials ran at, and once bisected the larger true value.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct CentreCheck {
    pub clock: f64,
    pub data: f64,
    pub written: f64,
    pub allowed: f64,
    pub passed: Option<bool>,
    pub measured: Option<f64>,
}

impl CentreCheck {
    pub fn error(&self) -> Option<f64> {
        self.measured.map(|measured| (self.written - measured).abs())
    }
}

// Refinement allowed: at most this many measured indices on each axis.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Caps {
    pub clocks: usize,
    pub data: usize,
}

impl Caps {
    // the CI run: 2 new indices an axis
    pub const CI: Caps = Caps { clocks: MEASURED_CLOCKS.len() + 2, data: MEASURED_DATA.len() + 2 };
    // the full run: 9 measured indices an axis
    pub const FULL: Caps = Caps { clocks: 9, data: 9 };
}

// The side states of one check and data edge, and the centres checked on
// their grids.
#[derive(Clone, Debug)]
pub struct SurfaceTable {
    pub states: Vec<StateGrid>,
    pub centres: Vec<CentreCheck>,
    pub rounds: usize,
    // every missed centre bisected, with the refinement round it was in
    pub bisected: Vec<(usize, CentreCheck)>,
    // the written table of the present values, once worked out
    cached: std::sync::OnceLock<Written>,
}

impl SurfaceTable {
    pub fn new(states: usize) -> SurfaceTable {
        let grid = StateGrid { clocks: MEASURED_CLOCKS.to_vec(), data: MEASURED_DATA.to_vec(), ..StateGrid::default() };
        SurfaceTable { states: vec![grid; states], centres: Vec::new(), rounds: 0, bisected: Vec::new(), cached: std::sync::OnceLock::new() }
    }

    pub fn fits(&self) -> Result<Vec<Surface>> {
        self.states
            .iter()
            .enumerate()
            .map(|(state, grid)| grid.table().and_then(|table| Surface::fit(&table)).map_err(|error| anyhow::anyhow!("side state {state}: {error:#}")))
            .collect()
    }

    pub fn written(&self) -> Result<Written> {
        if let Some(table) = self.cached.get() {
            return Ok(table.clone());
        }
        let table = written(&self.fits()?)?;
        let _ = self.cached.set(table.clone());
        Ok(table)
    }

    pub fn record(&mut self, state: usize, clock: f64, data: f64, value: f64) -> Result<()> {
        ensure!(value.is_finite(), "measured value {value} is not finite");
        let grid = self.states.get_mut(state).ok_or_else(|| anyhow::anyhow!("no side state {state}"))?;
        grid.values.insert(bits(clock, data), value);
        self.cached = std::sync::OnceLock::new();
        Ok(())
    }

    pub fn record_trials(&mut self, state: usize, clock: f64, data: f64, trials: Trials) -> Result<()> {
        let grid = self.states.get_mut(state).ok_or_else(|| anyhow::anyhow!("no side state {state}"))?;
        grid.trials.insert(bits(clock, data), trials);
        Ok(())
    }

    // Centres of every state's grid, each once, that the present check has
    // not tried yet, with their written values and allowed errors.
    pub fn unchecked(&self) -> Result<Vec<CentreCheck>> {
        let written = self.written()?;
        let mut out: Vec<CentreCheck> = Vec::new();
        for grid in &self.states {
            for (clock, data) in centres(&grid.clocks, &grid.data) {
                let seen = |check: &CentreCheck| bits(check.clock, check.data) == bits(clock, data);
                if self.centres.iter().any(seen) || out.iter().any(seen) {
                    continue;
                }
                let value = bilinear(&written.table, clock, data)?;
                let allowed = allowed_by(value, written.departure, ARC_BOUND)?;
                out.push(CentreCheck { clock, data, written: value, allowed, passed: None, measured: None });
            }
        }
        Ok(out)
    }

    pub fn start_check(&mut self, centres: Vec<CentreCheck>) {
        self.centres.extend(centres);
    }

    // Judge every centre whose trials have all come back.
    pub fn judge(&mut self) -> Result<()> {
        for centre in self.centres.iter_mut().filter(|centre| centre.passed.is_none()) {
            let key = bits(centre.clock, centre.data);
            let trials = self
                .states
                .iter()
                .enumerate()
                .map(|(state, grid)| grid.trials.get(&key).copied().ok_or_else(|| anyhow::anyhow!("side state {state} has no trials at centre ({:e}, {:e})", centre.clock, centre.data)))
                .collect::<Result<Vec<Trials>>>()?;
            centre.passed = Some(centre_passes(&trials)?);
        }
        Ok(())
    }

    // Missed centres that are not bisected yet.
    pub fn to_bisect(&self) -> Vec<CentreCheck> {
        self.centres.iter().filter(|centre| centre.passed == Some(false) && centre.measured.is_none()).copied().collect()
    }

    // Take the larger of the states' bisected values at each missed centre.
    pub fn settle(&mut self) -> Result<()> {
        for centre in self.centres.iter_mut().filter(|centre| centre.passed == Some(false) && centre.measured.is_none()) {
            let key = bits(centre.clock, centre.data);
            let mut values = Vec::new();
            for (state, grid) in self.states.iter().enumerate() {
                values.push(*grid.values.get(&key).ok_or_else(|| anyhow::anyhow!("side state {state} has no bisected value at centre ({:e}, {:e})", centre.clock, centre.data))?);
            }
            centre.measured = Some(values.into_iter().fold(f64::NEG_INFINITY, f64::max));
            self.bisected.push((self.rounds, *centre));
        }
        Ok(())
    }

    // The missed centres of the present check, worst first.
    pub fn misses(&self) -> Vec<CentreCheck> {
        let mut out: Vec<CentreCheck> = self.centres.iter().filter(|centre| centre.passed == Some(false)).copied().collect();
        out.sort_by(|a, b| b.error().unwrap_or(f64::INFINITY).total_cmp(&a.error().unwrap_or(f64::INFINITY)));
        out
    }

    // Make the bisected missed centres measured indices of the states whose
    // own fit missed there by more than the allowed error, or of every state
    // where none did, worst centre first and within the caps. Returns the new
    // points of each state with the values its present fit predicts, and
    // starts a new check when any index was added.
    pub fn refine(&mut self, caps: Caps) -> Result<Vec<(usize, Vec<((f64, f64), f64)>)>> {
        let fits = self.fits()?;
        let misses = self.misses();
        let mut grids = self.states.clone();
        for centre in &misses {
            let key = bits(centre.clock, centre.data);
            let mut blamed = Vec::new();
            for (state, grid) in self.states.iter().enumerate() {
                let value = grid.values.get(&key).ok_or_else(|| anyhow::anyhow!("side state {state} has no bisected value at a missed centre"))?;
                if (fits[state].value(centre.clock, centre.data)? - value).abs() > centre.allowed {
                    blamed.push(state);
                }
            }
            if blamed.is_empty() {
                blamed = (0..self.states.len()).collect();
            }
            for state in blamed {
                let grid = &mut grids[state];
                if !holds(&grid.clocks, centre.clock) && grid.clocks.len() < caps.clocks {
                    grid.clocks.push(centre.clock);
                    grid.clocks.sort_by(f64::total_cmp);
                }
                if !holds(&grid.data, centre.data) && grid.data.len() < caps.data {
                    grid.data.push(centre.data);
                    grid.data.sort_by(f64::total_cmp);
                }
            }
        }
        let mut out = Vec::new();
        for (state, grid) in grids.iter().enumerate() {
            let points = grid.unmeasured();
            if points.is_empty() {
                continue;
            }
            let mut predicted = Vec::new();
            for (clock, data) in points {
                predicted.push(((clock, data), fits[state].value(clock, data)?));
            }
            out.push((state, predicted));
        }
        let added = grids.iter().zip(&self.states).any(|(new, old)| new.clocks.len() != old.clocks.len() || new.data.len() != old.data.len());
        if added {
            for grid in grids.iter_mut() {
                grid.trials.clear();
            }
            self.states = grids;
            self.cached = std::sync::OnceLock::new();
            self.centres.clear();
            self.rounds += 1;
        }
        Ok(out)
    }

    // Every centre of the final grids passed its check.
    pub fn passes(&self) -> Result<bool> {
        let unchecked = self.unchecked()?;
        ensure!(unchecked.is_empty(), "{} centres of the final grids were not checked", unchecked.len());
        ensure!(self.centres.iter().all(|centre| centre.passed.is_some()), "a centre of the final grids has no verdict");
        Ok(self.centres.iter().all(|centre| centre.passed == Some(true)))
    }
}
