// ---------------------------------------------------------------------------
// mvn.rs  multivariate normal yield of correlated stages
// ---------------------------------------------------------------------------

use anyhow::{Result, bail, ensure};

use super::normal::{self, cdf, pdf as density};

// P(X_i <= upper_i for every i), 3 standard errors, blocks run
#[derive(Clone, Copy, Debug)]
pub struct Estimate {
    pub value: f64,
    pub error: f64,
    pub blocks: usize,
}

// ---------------------------------------------------------------------------
// Settings
// ---------------------------------------------------------------------------

// One block is the whole lattice under one random shift, so the block count
// is also the shift count.
pub const BLOCKS: usize    = 10;
pub const ERROR_LIMIT: f64 = 1e-4;

// A standardised residual variance at or below SINGULAR marks a dependent
// stage. Dropping a residual sigma of 1e-6 moves the yield by at most
// 2 * 1e-6 * E|Z| * phi(0) = 6.4e-7 a dropped stage.
pub const SINGULAR: f64 = 1e-12;

// Korobov rule z_j = GENERATOR^j mod POINTS. GENERATOR gives the least P_2
// criterion with product weights 1/j^2 in 16 dimensions over every
// generator from 2 to POINTS/2.
const POINTS: u64    = 4001;
const GENERATOR: u64 = 1525;

// ---------------------------------------------------------------------------
// Yield
// ---------------------------------------------------------------------------

pub fn orthant(means: &[f64], covariance: &[Vec<f64>], upper: &[f64], seed: u64) -> Result<Estimate> {
    orthant_with(means, covariance, upper, seed, BLOCKS)
}

pub fn orthant_with(
    means: &[f64],
    covariance: &[Vec<f64>],
    upper: &[f64],
    seed: u64,
    blocks: usize,
) -> Result<Estimate> {
    ensure!(blocks >= 2, "{blocks} sample blocks give no error estimate, at least 2 are needed");
    let (correlation, limits) = standardise(means, covariance, upper)?;
    let columns = factor(&correlation, &limits)?;

    // one variable needs no sampling
    let estimate = if columns.len() == 1 {
        let (low, high) = interval(&columns[0], &[]);
        Estimate { value: mass(low, high), error: 0.0, blocks: 0 }
    } else {
        integrate(&columns, seed, blocks)
    };

    if !estimate.value.is_finite() || !estimate.error.is_finite() {
        bail!("yield integral is not finite: {} with error {}", estimate.value, estimate.error);
    }
    if estimate.error > ERROR_LIMIT {
        bail!(
            "yield integral error {:.3e} exceeds {ERROR_LIMIT:e} after {} blocks (value {:.6})",
            estimate.error,
            estimate.blocks,
            estimate.value
        );
    }
    Ok(estimate)
}

// ---------------------------------------------------------------------------
// Standard form
// ---------------------------------------------------------------------------

// correlation and limits in sigmas
fn standardise(means: &[f64], covariance: &[Vec<f64>], upper: &[f64]) -> Result<(Vec<Vec<f64>>, Vec<f64>)> {
    let count = means.len();
    ensure!(count > 0, "yield needs at least one stage");
    ensure!(upper.len() == count, "{count} means against {} limits", upper.len());
    ensure!(covariance.len() == count, "{count} means against {} covariance rows", covariance.len());
    for (i, row) in covariance.iter().enumerate() {
        ensure!(row.len() == count, "covariance row {i} holds {} entries for {count} stages", row.len());
    }

    for i in 0..count {
        ensure!(means[i].is_finite(), "mean of stage {i} is {}", means[i]);
        ensure!(upper[i].is_finite(), "limit of stage {i} is {}", upper[i]);
        for (j, entry) in covariance[i].iter().enumerate() {
            ensure!(entry.is_finite(), "covariance entry ({i}, {j}) is {entry}");
        }
        ensure!(covariance[i][i] > 0.0, "variance of stage {i} is {}, not positive", covariance[i][i]);
    }
    let sigmas: Vec<f64> = (0..count).map(|i| covariance[i][i].sqrt()).collect();

    // Sample correlations of identical stages come out as 1.0000000000000002,
    // so a correlation within SINGULAR of 1 is clamped rather than refused.
    let mut correlation = vec![vec![1.0; count]; count];
    for i in 0..count {
        for j in 0..i {
            let scale = sigmas[i] * sigmas[j];
            let (below, above) = (covariance[i][j], covariance[j][i]);
            if (below - above).abs() > SINGULAR * scale {
                bail!("covariance is not symmetric: ({i}, {j}) is {below:e} and ({j}, {i}) is {above:e}");
            }
            let rho = 0.5 * (below + above) / scale;
            if rho.abs() > 1.0 + SINGULAR {
                bail!("covariance is not positive semidefinite: stages {j} and {i} have a correlation of {rho}");
            }
            correlation[i][j] = rho.clamp(-1.0, 1.0);
            correlation[j][i] = correlation[i][j];
        }
    }

    let limits = (0..count).map(|i| (upper[i] - means[i]) / sigmas[i]).collect();
    Ok((correlation, limits))
}

// ---------------------------------------------------------------------------
// Cholesky factor with reordering
// ---------------------------------------------------------------------------

// sum_l weights[l] y_l + scale y_column <= limit, for the column it bounds
struct Row {
    weights: Vec<f64>,
    scale: f64,
    limit: f64,
}

fn dot(left: &[f64], right: &[f64]) -> f64 {
    left.iter().zip(right).map(|(a, b)| a * b).sum()
}

// Rows grouped by the variable that each bounds. Each step takes the open
// stage of least expected interval probability (Genz and Bretz, variable
// reordering). A stage with no residual variance left is a fixed
// combination of the variables so far, so its limit becomes a bound on the
// last variable it leans on, and its own dimension is dropped.
fn factor(correlation: &[Vec<f64>], limits: &[f64]) -> Result<Vec<Vec<Row>>> {
    let count = limits.len();
    let mut lower: Vec<Vec<f64>> = vec![Vec::new(); count];
    let mut open: Vec<usize> = (0..count).collect();
    let mut pivots: Vec<usize> = Vec::new();
    let mut dependent: Vec<usize> = Vec::new();
    let mut expected: Vec<f64> = Vec::new();

    loop {
        // residuals and choice
        let mut best: Option<(f64, usize, f64, f64)> = None;
        let mut still = Vec::new();
        for &stage in &open {
            let residual = 1.0 - dot(&lower[stage], &lower[stage]);
            if residual < -SINGULAR {
                bail!("covariance is not positive semidefinite: stage {stage} has a residual variance of {residual:e}");
            }
            if residual <= SINGULAR {
                dependent.push(stage);
                continue;
            }
            still.push(stage);
            let bound = (limits[stage] - dot(&lower[stage], &expected)) / residual.sqrt();
            let probability = cdf(bound);
            if best.is_none_or(|(least, ..)| probability < least) {
                best = Some((probability, stage, residual, bound));
            }
        }
        open = still;
        let Some((_, pivot, residual, bound)) = best else { break };

        // new column
        let diagonal = residual.sqrt();
        open.retain(|&stage| stage != pivot);
        for &stage in &open {
            let entry = (correlation[stage][pivot] - dot(&lower[stage], &lower[pivot])) / diagonal;
            lower[stage].push(entry);
        }
        lower[pivot].push(diagonal);
        pivots.push(pivot);
        expected.push(truncated_mean(bound));
    }

    // A dependent stage must also keep its covariance with every stage that
    // came after it, which no residual above has tested.
    for &stage in &dependent {
        for other in 0..count {
            let left = correlation[stage][other] - dot(&lower[stage], &lower[other]);
            if left.abs() > SINGULAR.sqrt() {
                bail!(
                    "covariance is not positive semidefinite: stage {stage} is fixed by other stages \
                     but misses its correlation with stage {other} by {left:e}"
                );
            }
        }
    }

    // rows by column
    let mut columns: Vec<Vec<Row>> = Vec::new();
    for (column, &stage) in pivots.iter().enumerate() {
        let weights = lower[stage][..column].to_vec();
        columns.push(vec![Row { weights, scale: lower[stage][column], limit: limits[stage] }]);
    }
    for &stage in &dependent {
        let coefficients = &lower[stage];
        let Some(column) = coefficients.iter().rposition(|c| c.abs() > SINGULAR.sqrt()) else {
            bail!("stage {stage} has no weight on any earlier stage");
        };
        let weights = coefficients[..column].to_vec();
        columns[column].push(Row { weights, scale: coefficients[column], limit: limits[stage] });
    }
    Ok(columns)
}

// E[Y | Y <= bound] for a standard normal Y
fn truncated_mean(bound: f64) -> f64 {
    if bound < -37.0 {
        return bound;
    }
    -density(bound) / cdf(bound)
}

// ---------------------------------------------------------------------------
// Integrand
// ---------------------------------------------------------------------------

// interval of one variable given those before it
fn interval(rows: &[Row], earlier: &[f64]) -> (f64, f64) {
    let (mut low, mut high) = (f64::NEG_INFINITY, f64::INFINITY);
    for row in rows {
        let bound = (row.limit - dot(&row.weights, earlier)) / row.scale;
        if row.scale > 0.0 {
            high = high.min(bound);
        } else {
            low = low.max(bound);
        }
    }
    (low, high)
}

// normal probability of [low, high]
fn mass(low: f64, high: f64) -> f64 {
    step(low, high, None).0
}

// Probability of [low, high] and the variable at `share` of it, both taken
// from the nearer tail to keep their digits.
fn step(low: f64, high: f64, share: Option<f64>) -> (f64, f64) {
    if low >= high {
        return (0.0, low);
    }
    let (probability, value) = if low > 0.0 {
        let tail = cdf(-low);
        let probability = tail - if high == f64::INFINITY { 0.0 } else { cdf(-high) };
        (probability, share.map_or(0.0, |share| -quantile(tail - share * probability)))
    } else {
        let base = if low == f64::NEG_INFINITY { 0.0 } else { cdf(low) };
        let probability = if high == f64::INFINITY { 1.0 } else { cdf(high) } - base;
        (probability, share.map_or(0.0, |share| quantile(base + share * probability)))
    };

    // An end point can give an infinite quantile, and 0 times infinity in a
    // later row would be NaN, so the draw is kept finite.
    let value = value.max(low).min(high);
    let value = if value == f64::NEG_INFINITY {
        high.min(-38.0)
    } else if value == f64::INFINITY {
        low.max(38.0)
    } else {
        value
    };
    (probability, value)
}

// separation of variables at one point
fn separated(columns: &[Vec<Row>], point: &[f64], values: &mut [f64]) -> f64 {
    let mut product = 1.0;
    for (column, rows) in columns.iter().enumerate() {
        let (low, high) = interval(rows, &values[..column]);
        let (probability, value) = step(low, high, point.get(column).copied());
        product *= probability;
        if product <= 0.0 {
            return 0.0;
        }
        values[column] = value;
    }
    product
}

// ---------------------------------------------------------------------------
// Lattice rule
// ---------------------------------------------------------------------------

fn splitmix(state: &mut u64) -> u64 {
    *state = state.wrapping_add(0x9e37_79b9_7f4a_7c15);
    let mut mixed = *state;
    mixed = (mixed ^ (mixed >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
    mixed = (mixed ^ (mixed >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
    mixed ^ (mixed >> 31)
}

fn uniform(state: &mut u64) -> f64 {
    (splitmix(state) >> 11) as f64 * (1.0 / (1u64 << 53) as f64)
}

// shifted lattice, tent transform, antithetic pairs
fn integrate(columns: &[Vec<Row>], seed: u64, blocks: usize) -> Estimate {
    let dimension = columns.len() - 1;
    let mut generator = vec![1u64; dimension];
    for j in 1..dimension {
        generator[j] = generator[j - 1] * GENERATOR % POINTS;
    }

    let mut state = seed;
    let mut point = vec![0.0; dimension];
    let mut mirror = vec![0.0; dimension];
    let mut values = vec![0.0; columns.len()];
    let mut means = Vec::with_capacity(blocks);
    for _ in 0..blocks {
        let shift: Vec<f64> = (0..dimension).map(|_| uniform(&mut state)).collect();
        let mut residues = vec![0u64; dimension];
        let mut sum = 0.0;
        for _ in 0..POINTS {
            for j in 0..dimension {
                let lattice = residues[j] as f64 / POINTS as f64 + shift[j];
                let tent = (2.0 * lattice.fract() - 1.0).abs();
                point[j] = tent;
                mirror[j] = 1.0 - tent;
                residues[j] += generator[j];
                if residues[j] >= POINTS {
                    residues[j] -= POINTS;
                }
            }
            sum += separated(columns, &point, &mut values) + separated(columns, &mirror, &mut values);
        }
        means.push(sum / (2 * POINTS) as f64);
    }

    let count = blocks as f64;
    let value = means.iter().sum::<f64>() / count;
    let variance = means.iter().map(|m| (m - value).powi(2)).sum::<f64>() / (count - 1.0);
    Estimate { value, error: 3.0 * (variance / count).sqrt(), blocks }
}

// ---------------------------------------------------------------------------
// Normal distribution
// ---------------------------------------------------------------------------

// The quantile at the ends of [0, 1] is infinite here, where the lattice can
// reach them; NaN stays NaN for the finiteness checks.
fn quantile(p: f64) -> f64 {
    if p.is_nan() {
        return p;
    }
    if p <= 0.0 {
        return f64::NEG_INFINITY;
    }
    if p >= 1.0 {
        return f64::INFINITY;
    }
    normal::quantile(p).unwrap_or(f64::NAN)
}
