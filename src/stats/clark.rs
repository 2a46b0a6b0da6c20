// ---------------------------------------------------------------------------
// clark.rs  Clark's maximum of Gaussians and the stage fold
// ---------------------------------------------------------------------------

use anyhow::{Result, bail, ensure};

use super::normal::{cdf, pdf};

// a below this share of sigma_1 + sigma_2 is a pair that moves together
pub const DEGENERATE: f64 = 1e-9;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Gaussian {
    pub mean:  f64,
    pub sigma: f64,
}

impl Gaussian {
    pub fn new(mean: f64, sigma: f64) -> Result<Gaussian> {
        ensure!(mean.is_finite(), "Gaussian mean {mean} is not finite");
        ensure!(sigma.is_finite() && sigma > 0.0, "Gaussian sigma {sigma} is not a finite positive figure");
        Ok(Gaussian { mean, sigma })
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Winner {
    First,
    Second,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Maximum {
    pub mean:  f64,
    pub sigma: f64,
    // Phi(alpha) and Phi(-alpha), or 1 and 0 for a degenerate pair
    pub first_weight:  f64,
    pub second_weight: f64,
    pub alpha:      Option<f64>,
    pub degenerate: Option<Winner>,
}

impl Maximum {
    pub fn gaussian(&self) -> Gaussian {
        Gaussian { mean: self.mean, sigma: self.sigma }
    }
}

pub fn clamp_correlation(rho: f64) -> Result<f64> {
    ensure!(rho.is_finite(), "correlation {rho} is not finite");
    Ok(rho.clamp(-1.0, 1.0))
}

// ---------------------------------------------------------------------------
// Maximum of two
// ---------------------------------------------------------------------------

pub fn maximum(first: Gaussian, second: Gaussian, rho: f64) -> Result<Maximum> {
    let first = Gaussian::new(first.mean, first.sigma)?;
    let second = Gaussian::new(second.mean, second.sigma)?;
    let rho = clamp_correlation(rho)?;
    let (s1, s2) = (first.sigma, second.sigma);

    let a_squared = ((s1 - s2).powi(2) + 2.0 * (1.0 - rho) * s1 * s2).max(0.0);
    let a = a_squared.sqrt();

    // degenerate pair
    if a < DEGENERATE * (s1 + s2) {
        let winner = if second.mean > first.mean { Winner::Second } else { Winner::First };
        let (kept, first_weight) = match winner {
            Winner::First => (first, 1.0),
            Winner::Second => (second, 0.0),
        };
        return Ok(Maximum {
            mean: kept.mean,
            sigma: kept.sigma,
            first_weight,
            second_weight: 1.0 - first_weight,
            alpha: None,
            degenerate: Some(winner),
        });
    }

    // Clark's moments
    let alpha = (first.mean - second.mean) / a;
    let (up, down, density) = (cdf(alpha), cdf(-alpha), pdf(alpha));

    // The moments are taken about the midpoint of the two means, so that
    // m2 - m1^2 does not cancel for means far larger than the sigmas.
    let centre = 0.5 * (first.mean + second.mean);
    let (mu1, mu2) = (first.mean - centre, second.mean - centre);
    let m1 = mu1 * up + mu2 * down + a * density;
    let m2 = (mu1 * mu1 + s1 * s1) * up + (mu2 * mu2 + s2 * s2) * down + (mu1 + mu2) * a * density;
    let variance = m2 - m1 * m1;

    let mean = m1 + centre;
    if !mean.is_finite() || !variance.is_finite() {
        bail!("maximum of N({}, {}) and N({}, {}) at rho {rho}: non-finite moments", first.mean, s1, second.mean, s2);
    }
    if variance <= 0.0 {
        bail!("maximum of N({}, {}) and N({}, {}) at rho {rho}: variance {variance:e} is not positive", first.mean, s1, second.mean, s2);
    }
    Ok(Maximum {
        mean,
        sigma: variance.sqrt(),
        first_weight: up,
        second_weight: down,
        alpha: Some(alpha),
        degenerate: None,
    })
}

// Correlation of the maximum z = max(x_1, x_2) with a third variable x_k
// (equation 19), from rho_1k and rho_2k.
pub fn correlation_with(
    maximum: &Maximum,
    first: Gaussian,
    second: Gaussian,
    rho_first: f64,
    rho_second: f64,
) -> Result<f64> {
    let rho_first = clamp_correlation(rho_first)?;
    let rho_second = clamp_correlation(rho_second)?;
    let rho = match maximum.degenerate {
        Some(Winner::First) => rho_first,
        Some(Winner::Second) => rho_second,
        None => (first.sigma * rho_first * maximum.first_weight + second.sigma * rho_second * maximum.second_weight) / maximum.sigma,
    };
    ensure!(rho.is_finite(), "updated correlation {rho} is not finite");
    Ok(rho)
}

// ---------------------------------------------------------------------------
// Fold over stages
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct FoldStep {
    // stage folded into the partial maximum
    pub stage: usize,
    pub rho:   f64,
    pub maximum: Maximum,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Fold {
    pub mean:  f64,
    pub sigma: f64,
    pub steps: Vec<FoldStep>,
}

pub fn check_matrix(correlation: &[Vec<f64>], count: usize) -> Result<()> {
    ensure!(correlation.len() == count, "correlation matrix has {} rows for {count} stages", correlation.len());
    for (i, row) in correlation.iter().enumerate() {
        ensure!(row.len() == count, "correlation row {} has {} entries for {count} stages", i + 1, row.len());
        if let Some(j) = row.iter().position(|value| !value.is_finite()) {
            bail!("correlation [{}][{}] is not finite", i + 1, j + 1);
        }
    }
    Ok(())
}

// The stages fold in their own order: the partial maximum of stages 1 to i
// takes stage i + 1, and its correlation with every later stage is updated.
pub fn fold(stages: &[Gaussian], correlation: &[Vec<f64>]) -> Result<Fold> {
    ensure!(!stages.is_empty(), "no stage to fold");
    check_matrix(correlation, stages.len())?;
    let mut partial = Gaussian::new(stages[0].mean, stages[0].sigma)?;
    let mut rho: Vec<f64> = correlation[0].clone();
    let mut steps = Vec::new();

    for next in 1..stages.len() {
        let stage = Gaussian::new(stages[next].mean, stages[next].sigma)?;
        let maximum = maximum(partial, stage, rho[next])?;

        // correlation update, every remaining stage
        let mut updated = rho.clone();
        for later in next + 1..stages.len() {
            updated[later] = correlation_with(&maximum, partial, stage, rho[later], correlation[next][later])?;
        }

        steps.push(FoldStep { stage: next, rho: rho[next], maximum });
        partial = maximum.gaussian();
        rho = updated;
    }
    Ok(Fold { mean: partial.mean, sigma: partial.sigma, steps })
}
