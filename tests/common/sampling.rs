// ---------------------------------------------------------------------------
// sampling.rs  seeded normal draws for the sampled second computations
// ---------------------------------------------------------------------------

use rand_chacha::ChaCha8Rng;
use rand_chacha::rand_core::{Rng, SeedableRng};

// Box-Muller standard normals from ChaCha8
pub struct Normals {
    rng:   ChaCha8Rng,
    spare: Option<f64>,
}

impl Normals {
    pub fn new(seed: u64) -> Normals {
        Normals { rng: ChaCha8Rng::seed_from_u64(seed), spare: None }
    }

    // uniform on (0, 1), never 0
    fn uniform(&mut self) -> f64 {
        ((self.rng.next_u64() >> 11) as f64 + 0.5) / (1u64 << 53) as f64
    }

    pub fn next(&mut self) -> f64 {
        if let Some(value) = self.spare.take() {
            return value;
        }
        let radius = (-2.0 * self.uniform().ln()).sqrt();
        let angle = std::f64::consts::TAU * self.uniform();
        self.spare = Some(radius * angle.sin());
        radius * angle.cos()
    }
}

// lower Cholesky factor of a positive definite matrix
pub fn cholesky(matrix: &[Vec<f64>]) -> Vec<Vec<f64>> {
    let count = matrix.len();
    let mut lower = vec![vec![0.0; count]; count];
    for i in 0..count {
        for j in 0..=i {
            let sum: f64 = (0..j).map(|k| lower[i][k] * lower[j][k]).sum();
            if i == j {
                let pivot = matrix[i][i] - sum;
                assert!(pivot > 0.0, "matrix is not positive definite at {i}");
                lower[i][i] = pivot.sqrt();
            } else {
                lower[i][j] = (matrix[i][j] - sum) / lower[j][j];
            }
        }
    }
    lower
}
