// ---------------------------------------------------------------------------
// mvn.rs  tests of the multivariate normal yield integral
// ---------------------------------------------------------------------------

use std::f64::consts::{PI, SQRT_2};

use paceline::stats::mvn::{BLOCKS, ERROR_LIMIT, Estimate, orthant, orthant_with};
use crate::sampling::{Normals, cholesky};

// ---------------------------------------------------------------------------
// Reference figures
// ---------------------------------------------------------------------------

// Normal cdf by another route than the library's Cody erfc: the positive
// series of erf below z = 3 and the continued fraction of erfc above it.
fn normal(x: f64) -> f64 {
    let z = x.abs() / SQRT_2;
    let tail = if z < 3.0 {
        let mut term = z;
        let mut sum = z;
        let mut n = 0.0;
        while term > 1e-18 * sum {
            n += 1.0;
            term *= 2.0 * z * z / (2.0 * n + 1.0);
            sum += term;
        }
        0.5 * (1.0 - 2.0 / PI.sqrt() * (-z * z).exp() * sum)
    } else {
        let mut fraction = z;
        for n in (1..=80).rev() {
            fraction = z + 0.5 * n as f64 / fraction;
        }
        0.5 * (-z * z).exp() / (PI.sqrt() * fraction)
    };
    if x < 0.0 { tail } else { 1.0 - tail }
}

fn density(x: f64) -> f64 {
    (-0.5 * x * x).exp() / (2.0 * PI).sqrt()
}

// Composite Simpson rule with `panels` (even) intervals.
fn simpson(low: f64, high: f64, panels: usize, function: impl Fn(f64) -> f64) -> f64 {
    let step = (high - low) / panels as f64;
    let inner: f64 = (1..panels).map(|i| function(low + i as f64 * step) * if i % 2 == 1 { 4.0 } else { 2.0 }).sum();
    (function(low) + inner + function(high)) * step / 3.0
}

// P(X <= a, Y <= b) for standard X and Y with correlation rho, as the
// integral of phi(x) Phi((b - rho x) / sqrt(1 - rho^2)) up to a.
fn bivariate(a: f64, b: f64, rho: f64) -> f64 {
    let spread = (1.0 - rho * rho).sqrt();
    simpson(-12.0, a, 6000, |x| density(x) * normal((b - rho * x) / spread))
}

fn covariance(sigmas: &[f64], correlation: &[Vec<f64>]) -> Vec<Vec<f64>> {
    (0..sigmas.len())
        .map(|i| (0..sigmas.len()).map(|j| sigmas[i] * sigmas[j] * correlation[i][j]).collect())
        .collect()
}

fn uniform_correlation(count: usize, rho: f64) -> Vec<Vec<f64>> {
    (0..count).map(|i| (0..count).map(|j| if i == j { 1.0 } else { rho }).collect()).collect()
}

fn least_margin(means: &[f64], sigmas: &[f64], upper: &[f64]) -> f64 {
    (0..means.len()).map(|i| (upper[i] - means[i]) / sigmas[i]).fold(f64::INFINITY, f64::min)
}

fn assert_finite(estimate: &Estimate) {
    assert!(estimate.value.is_finite() && estimate.error.is_finite(), "{estimate:?}");
    assert!(estimate.error <= ERROR_LIMIT, "{estimate:?}");
}

// ---------------------------------------------------------------------------
// Four stages with unequal correlations
// ---------------------------------------------------------------------------

const MEANS: [f64; 4]  = [780.0, 776.0, 784.0, 772.0];
const SIGMAS: [f64; 4] = [12.0, 16.0, 9.0, 14.0];
const TARGET: f64      = 800.0;

fn four_correlation() -> Vec<Vec<f64>> {
    vec![
        vec![1.0, 0.6, 0.3, 0.1],
        vec![0.6, 1.0, 0.5, 0.2],
        vec![0.3, 0.5, 1.0, 0.7],
        vec![0.1, 0.2, 0.7, 1.0],
    ]
}

fn four_stages(seed: u64) -> Estimate {
    let estimate = orthant(&MEANS, &covariance(&SIGMAS, &four_correlation()), &[TARGET; 4], seed).unwrap();
    assert_finite(&estimate);
    estimate
}

// ---------------------------------------------------------------------------
// Values
// ---------------------------------------------------------------------------

#[test]
fn one_stage_is_phi() {
    for (mean, sigma, limit) in [
        (0.0, 1.0, 0.0),
        (800.0, 12.0, 815.0),
        (800.0, 12.0, 780.0),
        (1.0, 0.5, 0.2),
        (1.0, 0.5, 4.5),
        (-3.0, 2.0, -19.0),
        (-3.0, 2.0, 9.0),
    ] {
        let estimate = orthant(&[mean], &[vec![sigma * sigma]], &[limit], 1).unwrap();
        let expected = normal((limit - mean) / sigma);
        assert!(
            (estimate.value - expected).abs() <= 1e-15 + 1e-12 * expected,
            "{mean} {sigma} {limit}: {} against {expected}",
            estimate.value
        );
        assert_eq!((estimate.error, estimate.blocks), (0.0, 0));
    }
}

#[test]
fn two_stages_match_the_bivariate_integral() {
    let (means, sigmas) = ([3.0, -1.0], [0.5, 2.0]);
    for rho in [0.0, 0.5, -0.7, 0.95] {
        for (a, b) in [(0.3, -0.4), (1.2, 0.8), (-1.0, -1.5)] {
            let upper = [means[0] + a * sigmas[0], means[1] + b * sigmas[1]];
            let matrix = covariance(&sigmas, &[vec![1.0, rho], vec![rho, 1.0]]);
            let estimate = orthant(&means, &matrix, &upper, 3).unwrap();
            let expected = bivariate(a, b, rho);
            assert!(
                (estimate.value - expected).abs() <= 1e-6,
                "rho {rho} at ({a}, {b}): {} against {expected}",
                estimate.value
            );
            assert_finite(&estimate);
        }
    }
}

// The integrand is constant here, so only the rounding of 8,002 additions a
// block separates the estimate from the product.
#[test]
fn independent_stages_multiply() {
    let correlation = uniform_correlation(4, 0.0);
    let estimate = orthant(&MEANS, &covariance(&SIGMAS, &correlation), &[TARGET; 4], 5).unwrap();
    let expected: f64 = (0..4).map(|i| normal((TARGET - MEANS[i]) / SIGMAS[i])).product();
    assert!((estimate.value - expected).abs() <= 1e-12, "{} against {expected}", estimate.value);
    assert_finite(&estimate);
}

// ---------------------------------------------------------------------------
// Perfect correlation
// ---------------------------------------------------------------------------

// The tightest stage is the third in one order and the second in the other.
#[test]
fn perfect_correlation_gives_the_tightest_stage() {
    let means = [780.0, 765.0, 800.0, 772.0];
    let sigmas = [12.0, 16.0, 9.0, 14.0];
    let upper = [815.0, 812.0, 814.0, 820.0];
    let matrix = covariance(&sigmas, &uniform_correlation(4, 1.0));
    let expected = normal(least_margin(&means, &sigmas, &upper));
    assert!((expected - normal(14.0 / 9.0)).abs() < 1e-15);

    let forward = orthant(&means, &matrix, &upper, 7).unwrap();
    assert!((forward.value - expected).abs() <= 1e-15, "{} against {expected}", forward.value);

    let reverse = |values: &[f64]| values.iter().rev().copied().collect::<Vec<f64>>();
    let (means, sigmas, upper) = (reverse(&means), reverse(&sigmas), reverse(&upper));
    let matrix = covariance(&sigmas, &uniform_correlation(4, 1.0));
    let backward = orthant(&means, &matrix, &upper, 7).unwrap();
    assert!((backward.value - expected).abs() <= 1e-15, "{} against {expected}", backward.value);
}

// Design review D4: a stage and its copy shifted by 10 ps gave a sample
// correlation of 1.0000000000000002.
#[test]
fn sample_correlation_above_one_is_clamped() {
    let rho = 1.0000000000000002_f64;
    assert!(rho > 1.0);
    let (means, sigmas) = ([800.0, 810.0], [12.0, 12.0]);
    let matrix = covariance(&sigmas, &[vec![1.0, rho], vec![rho, 1.0]]);
    let upper = [830.0, 830.0];
    let estimate = orthant(&means, &matrix, &upper, 1).unwrap();
    assert!(estimate.value.is_finite());
    let expected = normal(20.0 / 12.0);
    assert!((estimate.value - expected).abs() <= 1e-15, "{} against {expected}", estimate.value);
}

// A copy of stage 0 beside a partly correlated stage reduces to the
// bivariate case with the copy's tighter limit.
#[test]
fn copied_stage_is_dropped() {
    let rho = 1.0000000000000002;
    let correlation = vec![vec![1.0, rho, 0.6], vec![rho, 1.0, 0.6], vec![0.6, 0.6, 1.0]];
    let (means, sigmas) = ([800.0, 810.0, 790.0], [12.0, 12.0, 10.0]);
    let upper = [830.0, 830.0, 805.0];
    let estimate = orthant(&means, &covariance(&sigmas, &correlation), &upper, 2).unwrap();
    let expected = bivariate(20.0 / 12.0, 1.5, 0.6);
    assert!((estimate.value - expected).abs() <= 1e-6, "{} against {expected}", estimate.value);
    assert_finite(&estimate);
}

// Two stages at a correlation of -1 bound one variable from both ends.
#[test]
fn opposed_stages_bound_both_ends() {
    let (means, sigmas) = ([800.0, 790.0], [10.0, 20.0]);
    let upper = [815.0, 800.0];
    let expected = normal(1.5) - normal(-0.5);
    for rho in [-1.0, -1.0000000000000002] {
        let matrix = covariance(&sigmas, &[vec![1.0, rho], vec![rho, 1.0]]);
        let estimate = orthant(&means, &matrix, &upper, 4).unwrap();
        assert!((estimate.value - expected).abs() <= 1e-15, "{} against {expected}", estimate.value);
    }
}

// The third stage is the sum of two independent ones, so its limit bounds
// the second variable by a line through the first.
#[test]
fn stage_that_sums_two_others() {
    let means = [10.0, 20.0, 30.0];
    let matrix = vec![vec![4.0, 0.0, 4.0], vec![0.0, 9.0, 9.0], vec![4.0, 9.0, 13.0]];
    let upper = [12.0, 23.0, 33.0];
    let estimate = orthant(&means, &matrix, &upper, 6).unwrap();
    assert_finite(&estimate);

    // X1 = 10 + 2x, and X2 <= min(23, 33 - X1) is (X2 - 20)/3 <= min(1, 1 - 2x/3)
    let expected = simpson(-12.0, 0.0, 4000, |x| density(x) * normal(1.0))
        + simpson(0.0, 1.0, 400, |x| density(x) * normal(1.0 - 2.0 * x / 3.0));
    assert!((estimate.value - expected).abs() <= 1e-6, "{} against {expected}", estimate.value);
}

// ---------------------------------------------------------------------------
// Sampling and seeds
// ---------------------------------------------------------------------------

// 200,000 fixed-seed samples give a standard error of sqrt(p (1 - p) / n),
// about 1e-3, and the bound is 4 of them. The independent product lies far
// outside it, so the comparison sees the correlations.
#[test]
fn four_correlated_stages_match_sampling() {
    let estimate = four_stages(11);
    let matrix = covariance(&SIGMAS, &four_correlation());
    let lower = cholesky(&matrix);

    let samples = 200_000;
    let mut random = Normals::new(20_240_601);
    let mut passed = 0usize;
    let mut normals = [0.0; 4];
    for _ in 0..samples {
        for value in normals.iter_mut() {
            *value = random.next();
        }
        let fits = (0..4).all(|i| {
            let delay = MEANS[i] + (0..=i).map(|k| lower[i][k] * normals[k]).sum::<f64>();
            delay <= TARGET
        });
        passed += fits as usize;
    }
    let sampled = passed as f64 / samples as f64;
    let bound = 4.0 * (sampled * (1.0 - sampled) / samples as f64).sqrt();
    assert!(
        (estimate.value - sampled).abs() <= bound,
        "integral {} against sampled {sampled} within {bound}",
        estimate.value
    );

    let independent: f64 = (0..4).map(|i| normal((TARGET - MEANS[i]) / SIGMAS[i])).product();
    assert!((independent - sampled).abs() > 5.0 * bound, "independent {independent} against {sampled}");
}

#[test]
fn same_seed_repeats_and_another_lies_within_the_error() {
    let first = four_stages(11);
    let again = four_stages(11);
    assert_eq!(first.value.to_bits(), again.value.to_bits());
    assert_eq!(first.error.to_bits(), again.error.to_bits());
    assert_eq!(first.blocks, BLOCKS);

    let other = four_stages(12);
    assert_ne!(first.value, other.value);
    assert!(
        (first.value - other.value).abs() <= first.error + other.error,
        "{first:?} against {other:?}"
    );
}

// ---------------------------------------------------------------------------
// Error limit
// ---------------------------------------------------------------------------

// Sixteen stages at a common correlation of 0.7 and zero margin. Half the
// block count puts the error estimate just above the limit, and the full
// count passes and lies within its error of the one-dimensional integral
// of Phi(c z)^16 phi(z), c = sqrt(0.7 / 0.3).
#[test]
fn error_just_past_the_limit_fails() {
    let count = 16;
    let means = vec![0.0; count];
    let matrix = uniform_correlation(count, 0.7);
    let upper = vec![0.0; count];

    let short = orthant_with(&means, &matrix, &upper, 1, BLOCKS / 2).unwrap_err().to_string();
    assert!(short.contains("exceeds"), "{short}");

    let estimate = orthant(&means, &matrix, &upper, 1).unwrap();
    assert_finite(&estimate);
    let slope = (0.7_f64 / 0.3).sqrt();
    let expected = simpson(-10.0, 10.0, 4000, |z| density(z) * normal(slope * z).powi(count as i32));
    assert!((estimate.value - expected).abs() <= estimate.error, "{estimate:?} against {expected}");
}

#[test]
fn one_block_has_no_error_estimate() {
    let matrix = covariance(&SIGMAS, &four_correlation());
    assert!(orthant_with(&MEANS, &matrix, &[TARGET; 4], 1, 1).is_err());
    assert!(orthant_with(&MEANS, &matrix, &[TARGET; 4], 1, 0).is_err());
}

// ---------------------------------------------------------------------------
// Malformed inputs
// ---------------------------------------------------------------------------

fn refused(means: &[f64], matrix: &[Vec<f64>], upper: &[f64], words: &str) {
    match orthant(means, matrix, upper, 1) {
        Ok(estimate) => panic!("accepted {means:?} {matrix:?} {upper:?}: {estimate:?}"),
        Err(error) => assert!(error.to_string().contains(words), "{error} lacks '{words}'"),
    }
}

#[test]
fn non_finite_inputs_fail() {
    let matrix = vec![vec![1.0, 0.5], vec![0.5, 1.0]];
    refused(&[f64::NAN, 0.0], &matrix, &[1.0, 1.0], "mean of stage 0");
    refused(&[0.0, f64::INFINITY], &matrix, &[1.0, 1.0], "mean of stage 1");
    refused(&[0.0, 0.0], &matrix, &[1.0, f64::NAN], "limit of stage 1");
    refused(&[0.0, 0.0], &matrix, &[f64::INFINITY, 1.0], "limit of stage 0");
    refused(&[0.0, 0.0], &[vec![1.0, f64::NAN], vec![0.5, 1.0]], &[1.0, 1.0], "entry (0, 1)");
    refused(&[0.0, 0.0], &[vec![1.0, 0.5], vec![0.5, f64::INFINITY]], &[1.0, 1.0], "entry (1, 1)");
}

#[test]
fn malformed_covariance_fails() {
    let (means, upper) = ([0.0, 0.0], [1.0, 1.0]);
    refused(&means, &[vec![1.0, 0.5], vec![0.4, 1.0]], &upper, "not symmetric");
    refused(&means, &[vec![0.0, 0.0], vec![0.0, 1.0]], &upper, "variance of stage 0");
    refused(&means, &[vec![1.0, 0.0], vec![0.0, -1.0]], &upper, "variance of stage 1");
    refused(&means, &[vec![4.0, 3.0], vec![3.0, 1.0]], &upper, "not positive semidefinite");

    // every pair valid, the whole indefinite
    let indefinite = vec![vec![1.0, 0.9, 0.9], vec![0.9, 1.0, -0.9], vec![0.9, -0.9, 1.0]];
    refused(&[0.0; 3], &indefinite, &[1.0; 3], "not positive semidefinite");

    // stage 1 copies stage 0 yet stage 2 tracks stage 1 and not stage 0
    let broken_copy = vec![vec![1.0, 1.0, 0.0], vec![1.0, 1.0, 1.0], vec![0.0, 1.0, 1.0]];
    refused(&[0.0; 3], &broken_copy, &[1.0; 3], "not positive semidefinite");

    // two copies of stage 0 that are uncorrelated with each other
    let split_copies = vec![vec![1.0, 1.0, 1.0], vec![1.0, 1.0, 0.0], vec![1.0, 0.0, 1.0]];
    refused(&[0.0; 3], &split_copies, &[1.0; 3], "not positive semidefinite");
}

// A correlation 2e-12 above 1 lies past the clamp.
#[test]
fn correlation_just_past_one_fails() {
    let rho = 1.0 + 2e-12;
    refused(&[0.0, 0.0], &[vec![1.0, rho], vec![rho, 1.0]], &[1.0, 1.0], "not positive semidefinite");
}

#[test]
fn mismatched_lengths_fail() {
    let matrix = vec![vec![1.0, 0.5], vec![0.5, 1.0]];
    refused(&[0.0, 0.0], &matrix, &[1.0], "2 means against 1 limits");
    refused(&[0.0, 0.0, 0.0], &matrix, &[1.0, 1.0, 1.0], "3 means against 2 covariance rows");
    refused(&[0.0, 0.0], &[vec![1.0, 0.5], vec![0.5]], &[1.0, 1.0], "covariance row 1");
    refused(&[], &[], &[], "at least one stage");
}
