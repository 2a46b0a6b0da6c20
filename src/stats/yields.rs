// ---------------------------------------------------------------------------
// yields.rs  pipeline yield at a target delay
// ---------------------------------------------------------------------------

use anyhow::{Result, ensure};

use super::clark::{Fold, Gaussian, check_matrix, clamp_correlation, fold};
use super::compared::{Lrr, Moments, independent_moments, lrr_bound};
use super::mvn::{self, Estimate};
use super::normal::cdf;
use super::stages::Stages;

// fixed seed of the lattice shifts
pub const ORTHANT_SEED: u64 = 11;
pub const ORTHANT_ERROR: f64 = 1e-4;

pub fn check_target(target: f64) -> Result<()> {
    ensure!(target.is_finite() && target > 0.0, "target {target} ps is not a finite positive delay");
    Ok(())
}

fn checked(figure: f64, what: &str) -> Result<f64> {
    ensure!(figure.is_finite() && (0.0..=1.0).contains(&figure), "{what} {figure} is not a probability");
    Ok(figure)
}

// Product of Phi((T - mu_i) / sigma_i) over independent stages (equation 6).
pub fn idd_yield(stages: &[Gaussian], target: f64) -> Result<f64> {
    check_target(target)?;
    ensure!(!stages.is_empty(), "no stage");
    let mut product = 1.0;
    for stage in stages {
        let stage = Gaussian::new(stage.mean, stage.sigma)?;
        product *= cdf((target - stage.mean) / stage.sigma);
    }
    checked(product, "IDD yield")
}

// Phi((T - mu) / sigma) of one Gaussian, such as the folded maximum.
pub fn gaussian_yield(pipeline: Gaussian, target: f64) -> Result<f64> {
    check_target(target)?;
    let pipeline = Gaussian::new(pipeline.mean, pipeline.sigma)?;
    checked(cdf((target - pipeline.mean) / pipeline.sigma), "Gaussian yield")
}

// Sigma_ij = rho_ij sigma_i sigma_j, with rho clamped to [-1, 1].
pub fn covariance(stages: &[Gaussian], correlation: &[Vec<f64>]) -> Result<Vec<Vec<f64>>> {
    check_matrix(correlation, stages.len())?;
    let mut matrix = vec![vec![0.0; stages.len()]; stages.len()];
    for (i, row) in correlation.iter().enumerate() {
        for (j, rho) in row.iter().enumerate() {
            matrix[i][j] = clamp_correlation(*rho)? * stages[i].sigma * stages[j].sigma;
        }
    }
    Ok(matrix)
}

// P(X_i <= T for every stage) of the correlated stages (equations 16, 17).
pub fn integral_yield(stages: &[Gaussian], correlation: &[Vec<f64>], target: f64) -> Result<Estimate> {
    check_target(target)?;
    for stage in stages {
        Gaussian::new(stage.mean, stage.sigma)?;
    }
    let means: Vec<f64> = stages.iter().map(|stage| stage.mean).collect();
    let upper = vec![target; stages.len()];
    let estimate = mvn::orthant(&means, &covariance(stages, correlation)?, &upper, ORTHANT_SEED)?;
    checked(estimate.value, "integral yield")?;
    ensure!(
        estimate.error.is_finite() && estimate.error <= ORTHANT_ERROR,
        "integral yield error estimate {:e} is not finite or exceeds {ORTHANT_ERROR:e}",
        estimate.error
    );
    Ok(estimate)
}

// ---------------------------------------------------------------------------
// Figures of paceline yield
// ---------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Analysis {
    pub fold:     Fold,
    pub idd:      f64,
    pub gaussian: f64,
    // compared models, printed and never gated
    pub moments:  Moments,
    pub lrr:      Lrr,
}

// Every figure but the integral, which the caller runs on its own.
pub fn analyse(stages: &Stages, target: f64) -> Result<Analysis> {
    check_target(target)?;
    let fold = fold(&stages.stages, &stages.correlation)?;
    Ok(Analysis {
        idd:      idd_yield(&stages.stages, target)?,
        gaussian: gaussian_yield(Gaussian { mean: fold.mean, sigma: fold.sigma }, target)?,
        moments:  independent_moments(&stages.stages)?,
        lrr:      lrr_bound(&stages.stages)?,
        fold,
    })
}
