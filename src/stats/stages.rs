// ---------------------------------------------------------------------------
// stages.rs  stage delays and correlations read from STAGES.toml
// ---------------------------------------------------------------------------

use std::collections::BTreeSet;
use std::path::Path;

use anyhow::{Context, Result, bail, ensure};
use serde::Deserialize;

use super::clark::{Gaussian, check_matrix};

// matrix tolerances
pub const SYMMETRY:  f64 = 1e-9;
pub const RANGE:     f64 = 1e-9;
pub const EIGENVALUE: f64 = 1e-9;
pub const SWEEPS: usize = 100;

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct StageFile {
    correlation: Vec<Vec<f64>>,
    stage: Vec<StageEntry>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct StageEntry {
    name:  String,
    // ps
    mean:  f64,
    sigma: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Stages {
    pub names:  Vec<String>,
    pub stages: Vec<Gaussian>,
    pub correlation: Vec<Vec<f64>>,
}

impl Stages {
    pub fn load(path: &Path) -> Result<Stages> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading stages file {}", path.display()))?;
        Stages::parse(&text).with_context(|| format!("stages file {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Stages> {
        let file: StageFile = toml::from_str(text)?;
        let names = file.stage.iter().map(|entry| entry.name.clone()).collect();
        let stages = file.stage.iter().map(|entry| Gaussian { mean: entry.mean, sigma: entry.sigma }).collect();
        Stages::new(names, stages, file.correlation)
    }

    pub fn new(names: Vec<String>, stages: Vec<Gaussian>, correlation: Vec<Vec<f64>>) -> Result<Stages> {
        ensure!(!stages.is_empty(), "no stage");
        ensure!(names.len() == stages.len(), "{} names for {} stages", names.len(), stages.len());

        // names and figures
        let mut seen = BTreeSet::new();
        for (name, stage) in names.iter().zip(&stages) {
            ensure!(!name.trim().is_empty(), "a stage has an empty name");
            ensure!(seen.insert(name.as_str()), "stage {name} is named twice");
            ensure!(stage.mean.is_finite() && stage.mean > 0.0, "stage {name}: mean {} ps is not a finite positive delay", stage.mean);
            ensure!(stage.sigma.is_finite() && stage.sigma > 0.0, "stage {name}: sigma {} ps is not finite and above 0", stage.sigma);
        }

        // correlation matrix
        check_matrix(&correlation, stages.len())?;
        for (i, row) in correlation.iter().enumerate() {
            ensure!(row[i] == 1.0, "correlation [{0}][{0}] of stage {1} is {2}, not 1", i + 1, names[i], row[i]);
            for (j, rho) in row.iter().enumerate().filter(|(j, _)| *j != i) {
                let mirror = correlation[j][i];
                ensure!(
                    (rho - mirror).abs() <= SYMMETRY,
                    "correlation is not symmetric: [{}][{}] is {rho} and [{}][{}] is {mirror}",
                    i + 1,
                    j + 1,
                    j + 1,
                    i + 1
                );
                ensure!(rho.abs() <= 1.0 + RANGE, "correlation [{}][{}] is {rho}, outside [-1, 1]", i + 1, j + 1);
            }
        }
        let least = least_eigenvalue(&correlation)?;
        ensure!(
            least >= -EIGENVALUE,
            "correlation matrix is not positive semidefinite: its least eigenvalue is {least:e}, below -{EIGENVALUE:e}"
        );
        Ok(Stages { names, stages, correlation })
    }

    pub fn count(&self) -> usize {
        self.stages.len()
    }

    // The same stages with new means in ps, in stage order, as from a stage
    // report of the whole-path runs; sigmas and correlations stay.
    pub fn with_means(&self, means: &[f64]) -> Result<Stages> {
        ensure!(means.len() == self.count(), "{} means for {} stages", means.len(), self.count());
        let stages = self.stages.iter().zip(means).map(|(stage, mean)| Gaussian { mean: *mean, sigma: stage.sigma }).collect();
        Stages::new(self.names.clone(), stages, self.correlation.clone())
    }

    // every correlation off the diagonal is 0
    pub fn independent(&self) -> bool {
        self.correlation.iter().enumerate().all(|(i, row)| row.iter().enumerate().all(|(j, rho)| i == j || *rho == 0.0))
    }
}

// ---------------------------------------------------------------------------
// Least eigenvalue, cyclic Jacobi
// ---------------------------------------------------------------------------

pub fn least_eigenvalue(matrix: &[Vec<f64>]) -> Result<f64> {
    let count = matrix.len();
    check_matrix(matrix, count)?;
    ensure!(count > 0, "empty matrix");

    // symmetric part
    let mut a: Vec<Vec<f64>> = (0..count).map(|i| (0..count).map(|j| 0.5 * (matrix[i][j] + matrix[j][i])).collect()).collect();
    let total: f64 = a.iter().flatten().map(|value| value * value).sum();

    for _ in 0..SWEEPS {
        let off: f64 = (0..count).flat_map(|i| (0..count).filter(move |j| *j != i).map(move |j| (i, j))).map(|(i, j)| a[i][j] * a[i][j]).sum();
        if off <= 1e-30 * total {
            let least = (0..count).map(|i| a[i][i]).fold(f64::INFINITY, f64::min);
            ensure!(least.is_finite(), "least eigenvalue {least} is not finite");
            return Ok(least);
        }
        for p in 0..count {
            for q in p + 1..count {
                if a[p][q] == 0.0 {
                    continue;
                }
                let theta = (a[q][q] - a[p][p]) / (2.0 * a[p][q]);
                let t = theta.signum() / (theta.abs() + (theta * theta + 1.0).sqrt());
                let c = 1.0 / (t * t + 1.0).sqrt();
                let s = t * c;
                for row in a.iter_mut() {
                    let (kp, kq) = (row[p], row[q]);
                    row[p] = c * kp - s * kq;
                    row[q] = s * kp + c * kq;
                }
                for k in 0..count {
                    let (pk, qk) = (a[p][k], a[q][k]);
                    a[p][k] = c * pk - s * qk;
                    a[q][k] = s * pk + c * qk;
                }
            }
        }
    }
    bail!("eigenvalues of the correlation matrix did not converge in {SWEEPS} Jacobi sweeps")
}
