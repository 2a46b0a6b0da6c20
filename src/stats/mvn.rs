// ---------------------------------------------------------------------------
// mvn.rs  multivariate normal orthant probability, stub
// ---------------------------------------------------------------------------

use anyhow::{Result, bail};

// P(X_i <= upper_i for every i) for X ~ N(means, covariance)
pub struct Estimate {
    pub value:  f64,
    pub error:  f64,
    pub blocks: usize,
}

pub fn orthant(means: &[f64], covariance: &[Vec<f64>], upper: &[f64], seed: u64) -> Result<Estimate> {
    let _ = (means, covariance, upper, seed);
    bail!("multivariate normal integral: not built in this branch")
}
