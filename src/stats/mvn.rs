// ---------------------------------------------------------------------------
// mvn.rs  multivariate normal yield of correlated stages
// ---------------------------------------------------------------------------

use anyhow::{Result, bail, ensure};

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

fn density(x: f64) -> f64 {
    (-0.5 * x * x).exp() * 0.398_942_280_401_432_7
}

fn cdf(x: f64) -> f64 {
    0.5 * erfc(-x * std::f64::consts::FRAC_1_SQRT_2)
}

// Complementary error function by W. J. Cody's rational Chebyshev
// approximations ("Rational Chebyshev approximations for the error
// function", Mathematics of Computation 23, 1969), in the three ranges and
// with the split exponent of his CALERF routine.
#[allow(clippy::excessive_precision)]
fn erfc(x: f64) -> f64 {
    const A: [f64; 5] = [
        3.16112374387056560e00, 1.13864154151050156e02, 3.77485237685302021e02,
        3.20937758913846947e03, 1.85777706184603153e-1,
    ];
    const B: [f64; 4] = [
        2.36012909523441209e01, 2.44024637934444173e02, 1.28261652607737228e03,
        2.84423683343917062e03,
    ];
    const C: [f64; 9] = [
        5.64188496988670089e-1, 8.88314979438837594e00, 6.61191906371416295e01,
        2.98635138197400131e02, 8.81952221241769090e02, 1.71204761263407058e03,
        2.05107837782607147e03, 1.23033935479799725e03, 2.15311535474403846e-8,
    ];
    const D: [f64; 8] = [
        1.57449261107098347e01, 1.17693950891312499e02, 5.37181101862009858e02,
        1.62138957456669019e03, 3.29079923573345963e03, 4.36261909014324716e03,
        3.43936767414372164e03, 1.23033935480374942e03,
    ];
    const P: [f64; 6] = [
        3.05326634961232344e-1, 3.60344899949804439e-1, 1.25781726111229246e-1,
        1.60837851487422766e-2, 6.58749161529837803e-4, 1.63153871373020978e-2,
    ];
    const Q: [f64; 5] = [
        2.56852019228982242e00, 1.87295284992346725e00, 5.27905102951428412e-1,
        6.05183413124413191e-2, 2.33520497626869185e-3,
    ];
    const ONE_OVER_SQRT_PI: f64 = 5.641_895_835_477_562_869_5e-1;
    const THRESHOLD: f64        = 0.46875;
    const BIG: f64              = 26.543;

    let y = x.abs();
    if x.is_nan() {
        return x;
    }

    // central range
    if y <= THRESHOLD {
        let square = y * y;
        let mut numerator = A[4] * square;
        let mut denominator = square;
        for i in 0..3 {
            numerator = (numerator + A[i]) * square;
            denominator = (denominator + B[i]) * square;
        }
        return 1.0 - x * (numerator + A[3]) / (denominator + B[3]);
    }

    // tails
    let tail = if y >= BIG {
        0.0
    } else {
        let ratio = if y <= 4.0 {
            let mut numerator = C[8] * y;
            let mut denominator = y;
            for i in 0..7 {
                numerator = (numerator + C[i]) * y;
                denominator = (denominator + D[i]) * y;
            }
            (numerator + C[7]) / (denominator + D[7])
        } else {
            let inverse = 1.0 / (y * y);
            let mut numerator = P[5] * inverse;
            let mut denominator = inverse;
            for i in 0..4 {
                numerator = (numerator + P[i]) * inverse;
                denominator = (denominator + Q[i]) * inverse;
            }
            let ratio = inverse * (numerator + P[4]) / (denominator + Q[4]);
            (ONE_OVER_SQRT_PI - ratio) / y
        };

        // exp(-y^2) in two factors to keep its relative accuracy
        let head = ((y * 16.0) as i64) as f64 / 16.0;
        let rest = (y - head) * (y + head);
        (-head * head).exp() * (-rest).exp() * ratio
    };
    if x < 0.0 { 2.0 - tail } else { tail }
}

// Normal quantile by Wichura's algorithm AS 241 (PPND16, Applied
// Statistics 37, 1988), accurate to about 1 part in 10^16.
#[allow(clippy::excessive_precision)]
fn quantile(p: f64) -> f64 {
    const A: [f64; 8] = [
        3.3871328727963666080e0, 1.3314166789178437745e2, 1.9715909503065514427e3,
        1.3731693765509461125e4, 4.5921953931549871457e4, 6.7265770927008700853e4,
        3.3430575583588128105e4, 2.5090809287301226727e3,
    ];
    const B: [f64; 8] = [
        1.0, 4.2313330701600911252e1, 6.8718700749205790830e2, 5.3941960214247511077e3,
        2.1213794301586595867e4, 3.9307895800092710610e4, 2.8729085735721942674e4,
        5.2264952788528545610e3,
    ];
    const C: [f64; 8] = [
        1.42343711074968357734e0, 4.63033784615654529590e0, 5.76949722146069140550e0,
        3.64784832476320460504e0, 1.27045825245236838258e0, 2.41780725177450611770e-1,
        2.27238449892691845833e-2, 7.74545014278341407640e-4,
    ];
    const D: [f64; 8] = [
        1.0, 2.05319162663775882187e0, 1.67638483018380384940e0, 6.89767334985100004550e-1,
        1.48103976427480074590e-1, 1.51986665636164571966e-2, 5.47593808499534494600e-4,
        1.05075007164441684324e-9,
    ];
    const E: [f64; 8] = [
        6.65790464350110377720e0, 5.46378491116411436990e0, 1.78482653991729133580e0,
        2.96560571828504891230e-1, 2.65321895265761230930e-2, 1.24266094738807843860e-3,
        2.71155556874348757815e-5, 2.01033439929228813265e-7,
    ];
    const F: [f64; 8] = [
        1.0, 5.99832206555887937690e-1, 1.36929880922735805310e-1, 1.48753612908506148525e-2,
        7.86869131145613259100e-4, 1.84631831751005468180e-5, 1.42151175831644588870e-7,
        2.04426310338993978564e-15,
    ];

    fn rational(top: &[f64; 8], bottom: &[f64; 8], r: f64) -> f64 {
        let numerator = top.iter().rev().fold(0.0, |sum, c| sum * r + c);
        let denominator = bottom.iter().rev().fold(0.0, |sum, c| sum * r + c);
        numerator / denominator
    }

    if p.is_nan() {
        return p;
    }
    if p <= 0.0 {
        return f64::NEG_INFINITY;
    }
    if p >= 1.0 {
        return f64::INFINITY;
    }

    let q = p - 0.5;
    if q.abs() <= 0.425 {
        return q * rational(&A, &B, 0.180625 - q * q);
    }
    let r = (-(if q < 0.0 { p } else { 1.0 - p }).ln()).sqrt();
    let value = if r <= 5.0 { rational(&C, &D, r - 1.6) } else { rational(&E, &F, r - 5.0) };
    if q < 0.0 { -value } else { value }
}
