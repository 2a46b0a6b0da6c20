// ---------------------------------------------------------------------------
// bound.rs  stage limits for a target yield
// ---------------------------------------------------------------------------

use anyhow::{Result, ensure};

use super::clark::Gaussian;
use super::normal::quantile;

// Least target delay, in ps, that one stage allows.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Limits {
    // equation 21, necessary only
    pub necessary:   f64,
    // P_D^(1/n), independent stages
    pub independent: f64,
    // 1 - (1 - P_D)/n, any correlation
    pub any_correlation: f64,
}

// Standard normal deviates of the three limits.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Deviates {
    pub necessary:   f64,
    pub independent: f64,
    pub any_correlation: f64,
}

pub fn check_yield(target_yield: f64) -> Result<()> {
    ensure!(
        target_yield.is_finite() && target_yield > 0.0 && target_yield < 1.0,
        "target yield {target_yield} is not strictly between 0 and 1"
    );
    Ok(())
}

pub fn deviates(target_yield: f64, count: usize) -> Result<Deviates> {
    check_yield(target_yield)?;
    ensure!(count > 0, "no stage");
    let n = count as f64;
    Ok(Deviates {
        necessary:       quantile(target_yield)?,
        independent:     quantile(target_yield.powf(1.0 / n))?,
        any_correlation: quantile(1.0 - (1.0 - target_yield) / n)?,
    })
}

// mu_i + sigma_i z for every stage.
pub fn limits(stages: &[Gaussian], target_yield: f64) -> Result<Vec<Limits>> {
    let z = deviates(target_yield, stages.len())?;
    let mut all = Vec::new();
    for stage in stages {
        let stage = Gaussian::new(stage.mean, stage.sigma)?;
        let limits = Limits {
            necessary:       stage.mean + stage.sigma * z.necessary,
            independent:     stage.mean + stage.sigma * z.independent,
            any_correlation: stage.mean + stage.sigma * z.any_correlation,
        };
        ensure!(
            limits.necessary.is_finite() && limits.independent.is_finite() && limits.any_correlation.is_finite(),
            "stage limits {limits:?} are not finite"
        );
        all.push(limits);
    }
    Ok(all)
}

// Least target that every stage allows: the greatest limit of each kind.
pub fn pipeline(limits: &[Limits]) -> Result<Limits> {
    ensure!(!limits.is_empty(), "no stage limits");
    let greatest = |pick: fn(&Limits) -> f64| limits.iter().map(pick).fold(f64::NEG_INFINITY, f64::max);
    Ok(Limits {
        necessary:       greatest(|limit| limit.necessary),
        independent:     greatest(|limit| limit.independent),
        any_correlation: greatest(|limit| limit.any_correlation),
    })
}
