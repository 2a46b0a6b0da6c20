// ---------------------------------------------------------------------------
// yield_model.rs  tests of the pipeline yield method
// ---------------------------------------------------------------------------

use anyhow::Result;

use crate::sampling::{Normals, cholesky};

use paceline::stats::bound::{self, deviates};
use paceline::stats::clark::{Gaussian, Winner, fold, maximum};
use paceline::stats::compared::{independent_moments, lrr_bound};
use paceline::stats::normal::{cdf, pdf, quantile};
use paceline::stats::stages::{Stages, least_eigenvalue};
use paceline::stats::yields::{analyse, gaussian_yield, idd_yield, integral_yield};

fn case(name: &str) -> std::path::PathBuf {
    crate::root().join("tests/cases/yield").join(name)
}

fn load(name: &str) -> Stages {
    Stages::load(&case(name)).unwrap()
}

fn gaussians(pairs: &[(f64, f64)]) -> Vec<Gaussian> {
    pairs.iter().map(|&(mean, sigma)| Gaussian { mean, sigma }).collect()
}

fn identity(count: usize) -> Vec<Vec<f64>> {
    (0..count).map(|i| (0..count).map(|j| if i == j { 1.0 } else { 0.0 }).collect()).collect()
}

// the stages and their matrix in the opposite order
fn reversed(stages: &Stages) -> (Vec<Gaussian>, Vec<Vec<f64>>) {
    let count = stages.count();
    let order: Vec<usize> = (0..count).rev().collect();
    let matrix = order.iter().map(|&i| order.iter().map(|&j| stages.correlation[i][j]).collect()).collect();
    (order.iter().map(|&i| stages.stages[i]).collect(), matrix)
}

fn assert_near(found: f64, expected: f64, tolerance: f64, what: &str) {
    assert!(found.is_finite(), "{what}: {found} is not finite");
    assert!((found - expected).abs() <= tolerance, "{what}: {found} against {expected}, off by {:e}, over {tolerance:e}", (found - expected).abs());
}

fn message<T>(result: Result<T>) -> String {
    match result {
        Ok(_) => panic!("a failure was expected"),
        Err(error) => format!("{error:#}"),
    }
}

// Allowances for Clark's Gaussian approximation of each partial maximum, as
// shares of the pipeline sigma. On the sets of tests/cases/yield, in either
// order, it was off by up to 0.5 % on the mean and 3.4 % on sigma for the
// independent set (against equations 11 and 12) and by up to 0.8 % and
// 3.7 % for the correlated one (against sampling and the integral).
const INDEPENDENT_MEAN: f64 = 0.02;
const INDEPENDENT_SIGMA: f64 = 0.05;
const CORRELATED_MEAN: f64 = 0.05;
const CORRELATED_SIGMA: f64 = 0.08;

// ---------------------------------------------------------------------------
// Normal distribution
// ---------------------------------------------------------------------------

#[test]
fn normal_at_known_points() {
    assert_near(cdf(0.0), 0.5, 1e-16, "Phi(0)");
    assert_near(cdf(1.0), 0.841_344_746_068_542_9, 1e-15, "Phi(1)");
    assert_near(cdf(-1.0), 0.158_655_253_931_457_05, 1e-15, "Phi(-1)");
    assert_near(pdf(1.0), 0.241_970_724_519_143_35, 1e-16, "phi(1)");
    assert_near(cdf(-10.0) / 7.619_853_024_160_526e-24, 1.0, 1e-13, "Phi(-10), relative");
    assert_near(cdf(-30.0) / 4.906_713_927_148_187e-198, 1.0, 1e-12, "Phi(-30), relative");
}

#[test]
fn quantile_at_known_points() {
    // quantiles of the binary value of each p, not of its decimal
    let known = [
        (0.5, 0.0),
        (0.975, 1.959_963_984_540_053_9),
        (0.025, -1.959_963_984_540_054_2),
        (0.95, 1.644_853_626_951_472_3),
        (0.99, 2.326_347_874_040_840_8),
        (0.999_999, 4.753_424_308_817_088),
        (1e-10, -6.361_340_902_404_056),
        (1e-20, -9.262_340_089_798_408),
        (1e-300, -37.047_096_299_361_2),
    ];
    for (p, z) in known {
        assert_near(quantile(p).unwrap(), z, 1e-13 * z.abs().max(1.0), &format!("Phi^-1({p:e})"));
    }
}

#[test]
fn quantile_inverts_the_distribution() {
    // x from -37 to 5 covers all three regions of AS241; above 5, 1 - p
    // keeps too few bits for a round trip
    let mut x = -37.0;
    while x <= 5.0 {
        let p = cdf(x);
        assert_near(quantile(p).unwrap(), x, 1e-9 * x.abs().max(1.0), &format!("Phi^-1(Phi({x}))"));
        x += 0.37;
    }
}

#[test]
fn quantile_fails_at_and_past_zero_and_one() {
    let below_zero = -f64::from_bits(1);
    let above_one = 1.0 + f64::EPSILON;
    for p in [0.0, below_zero, 1.0, above_one, f64::NAN, f64::INFINITY] {
        assert!(message(quantile(p)).contains("not strictly between 0 and 1"), "Phi^-1({p:e})");
    }

    // just inside both ends
    assert!(quantile(f64::MIN_POSITIVE).unwrap() < -37.0);
    assert!(quantile(1.0 - f64::EPSILON / 2.0).unwrap() > 8.0);
}

// ---------------------------------------------------------------------------
// Clark's maximum
// ---------------------------------------------------------------------------

#[test]
fn clark_maximum_against_hand_calculation() {
    // X1 ~ N(105, 6^2), X2 ~ N(100, 4^2), rho = 0.5625:
    //   a^2 = (6 - 4)^2 + 2 (1 - 0.5625) 6 4 = 4 + 21 = 25, a = 5
    //   alpha = (105 - 100) / 5 = 1
    //   Phi(1) = 0.841344746068543, Phi(-1) = 0.158655253931457,
    //   phi(1) = 0.241970724519143
    //   m1 = 105 Phi(1) + 100 Phi(-1) + 5 phi(1)
    //      = 88.341198337197 + 15.865525393146 + 1.209853622596 = 105.416577352938
    //   m2 = (105^2 + 36) Phi(1) + (100^2 + 16) Phi(-1) + 205 5 phi(1)
    //      = 9306.114236264154 + 1589.091023377474 + 248.019992632122
    //      = 11143.225252273749
    //   sigma = sqrt(m2 - m1^2) = sqrt(30.570471465698) = 5.529057014148
    // With Phi(alpha) and Phi(-alpha) exchanged the mean would be 102.003 ps
    // and sigma 5.018 ps.
    let (phi_up, phi_down, density) = (0.841_344_746_068_542_9, 0.158_655_253_931_457_05, 0.241_970_724_519_143_35);
    let m1: f64 = 105.0 * phi_up + 100.0 * phi_down + 5.0 * density;
    let m2: f64 = (105.0f64.powi(2) + 36.0) * phi_up + (100.0f64.powi(2) + 16.0) * phi_down + 205.0 * 5.0 * density;
    assert_near(m1, 105.416_577_352_938, 1e-9, "hand m1");
    assert_near((m2 - m1 * m1).sqrt(), 5.529_057_014_148, 1e-9, "hand sigma");

    let first = Gaussian { mean: 105.0, sigma: 6.0 };
    let second = Gaussian { mean: 100.0, sigma: 4.0 };
    for (label, x, y, alpha) in [("X1 first", first, second, 1.0), ("X2 first", second, first, -1.0)] {
        let found = maximum(x, y, 0.5625).unwrap();
        assert_near(found.alpha.unwrap(), alpha, 1e-12, &format!("{label}: alpha"));
        assert!(
            (found.mean - m1).abs() <= 1e-9,
            "{label}: Clark mean {:.6} ps against the hand value {m1:.6} ps",
            found.mean
        );
        assert!(
            (found.sigma - 5.529_057_014_148).abs() <= 1e-9,
            "{label}: Clark sigma {:.6} ps against the hand value 5.529057 ps",
            found.sigma
        );
    }
}

#[test]
fn clark_maximum_of_two_independent_stages_against_equation_11() {
    // Clark's moments are exact for two Gaussians
    let stages = gaussians(&[(100.0, 4.0), (103.0, 2.0)]);
    let integral = independent_moments(&stages).unwrap();
    let (forward, backward) = (maximum(stages[0], stages[1], 0.0).unwrap(), maximum(stages[1], stages[0], 0.0).unwrap());
    for (label, found) in [("forward", forward), ("backward", backward)] {
        assert_near(found.mean, integral.mean, 1e-7, &format!("{label}: Clark mean against equation 11"));
        assert_near(found.sigma, integral.sigma, 1e-7, &format!("{label}: Clark sigma against equations 11 and 12"));
    }
    assert_near(integral.mean, 103.671_149_611_5, 1e-6, "equation 11 mean");
}

#[test]
fn unequal_stages_folded_in_both_orders() {
    let stages = load("four_independent.toml");
    let integral = independent_moments(&stages.stages).unwrap();
    let forward = fold(&stages.stages, &stages.correlation).unwrap();
    let (backward_stages, backward_matrix) = reversed(&stages);
    let backward = fold(&backward_stages, &backward_matrix).unwrap();

    // Both orders approximate the same maximum, within the Gaussian
    // approximation's allowance of the exact integral, and never below the
    // greatest stage mean (equation 7).
    for (label, found) in [("stage order", &forward), ("reversed", &backward)] {
        assert_near(found.mean, integral.mean, INDEPENDENT_MEAN * integral.sigma, &format!("{label}: Clark mean against equation 11"));
        assert_near(found.sigma, integral.sigma, INDEPENDENT_SIGMA * integral.sigma, &format!("{label}: Clark sigma against equation 12"));
        assert!(found.mean > 102.0, "{label}: mean {} below the greatest stage mean", found.mean);
    }

    // the orders differ, and only a little
    assert!(forward.mean != backward.mean, "the fold order changed nothing");
    assert_near(forward.mean, backward.mean, 0.01 * integral.sigma, "mean, stage order against reversed");
    assert_near(forward.sigma, backward.sigma, 0.02 * integral.sigma, "sigma, stage order against reversed");

    // the product of equation 6 takes no order
    let (ahead, behind) = (idd_yield(&stages.stages, 106.0).unwrap(), idd_yield(&backward_stages, 106.0).unwrap());
    assert_near(ahead, behind, 1e-15, "IDD yield in both orders");
}

#[test]
fn fold_updates_every_remaining_stage() {
    // Stage 4 is correlated with stage 1 (0.8) and stage 3 (0.3) alone. The
    // first fold must carry part of rho_14 to the partial maximum's
    // correlation with stage 4, two stages ahead, and the second fold must
    // carry that on beside rho_34.
    let stages = gaussians(&[(100.0, 4.0), (100.0, 4.0), (100.0, 4.0), (100.0, 4.0)]);
    let mut matrix = identity(4);
    (matrix[0][3], matrix[3][0]) = (0.8, 0.8);
    (matrix[2][3], matrix[3][2]) = (0.3, 0.3);
    let found = fold(&stages, &matrix).unwrap();

    // z = max(x1, x2): alpha 0, rho(z, x4) = (4 0.8 Phi(0) + 4 0 Phi(0)) / sigma_z
    let first = maximum(stages[0], stages[1], 0.0).unwrap();
    let after_first = 4.0 * 0.8 * 0.5 / first.sigma;
    // z' = max(z, x3): rho(z', x4) = (sigma_z rho(z, x4) Phi(alpha') + 4 0.3 Phi(-alpha')) / sigma_z'
    let second = maximum(first.gaussian(), stages[2], 0.0).unwrap();
    let after_second = (first.sigma * after_first * second.first_weight + 4.0 * 0.3 * second.second_weight) / second.sigma;
    assert_near(found.steps[1].rho, 0.0, 0.0, "rho of z with stage 3");
    assert_near(found.steps[2].rho, after_second, 1e-12, "rho of the partial maximum with stage 4");
    assert!(after_second > 0.3 && after_second < 0.8, "rho {after_second}");
}

#[test]
fn degenerate_pair_keeps_the_winner_and_its_correlations() {
    // Stages 1 and 2 move together with equal sigmas, and stage 2 has the
    // larger mean. Their rows differ only so that a carried row of the wrong
    // stage shows.
    let stages = gaussians(&[(100.0, 4.0), (103.0, 4.0), (101.0, 3.0)]);
    let matrix = vec![vec![1.0, 1.0, 0.2], vec![1.0, 1.0, 0.7], vec![0.2, 0.7, 1.0]];
    let found = fold(&stages, &matrix).unwrap();
    assert_eq!(found.steps[0].maximum.degenerate, Some(Winner::Second));
    assert_eq!(found.steps[0].maximum.mean, 103.0);
    assert_eq!(found.steps[0].maximum.sigma, 4.0);
    assert_eq!(found.steps[1].rho, 0.7);

    let alone = maximum(stages[1], stages[2], 0.7).unwrap();
    assert_eq!((found.mean, found.sigma), (alone.mean, alone.sigma));

    // first stage wins, with its own row
    let stages = gaussians(&[(103.0, 4.0), (100.0, 4.0), (101.0, 3.0)]);
    let found = fold(&stages, &matrix).unwrap();
    assert_eq!(found.steps[0].maximum.degenerate, Some(Winner::First));
    assert_eq!(found.steps[1].rho, 0.2);
}

// ---------------------------------------------------------------------------
// Perfect correlation (design review D4)
// ---------------------------------------------------------------------------

const ABOVE_ONE: f64 = 1.000_000_000_000_000_2;

#[test]
fn sample_correlation_above_one_gives_no_nan() {
    // 2 (1 - rho) sigma^2 is -1.1e-14 unclamped
    assert!(ABOVE_ONE > 1.0);
    let found = maximum(Gaussian { mean: 100.0, sigma: 5.0 }, Gaussian { mean: 110.0, sigma: 5.0 }, ABOVE_ONE).unwrap();
    assert_eq!(found.degenerate, Some(Winner::Second));
    assert_eq!((found.mean, found.sigma), (110.0, 5.0));

    // equal sigmas all through: the greatest mean, exactly
    let stages = gaussians(&[(100.0, 5.0), (104.0, 5.0), (98.0, 5.0)]);
    let matrix = vec![vec![1.0, ABOVE_ONE, ABOVE_ONE], vec![ABOVE_ONE, 1.0, ABOVE_ONE], vec![ABOVE_ONE, ABOVE_ONE, 1.0]];
    let found = fold(&stages, &matrix).unwrap();
    assert_eq!((found.mean, found.sigma), (104.0, 5.0));
    for target in [95.0, 104.0, 112.0] {
        let least: f64 = stages.iter().map(|stage| (target - stage.mean) / stage.sigma).fold(f64::INFINITY, f64::min);
        let found = gaussian_yield(Gaussian { mean: found.mean, sigma: found.sigma }, target).unwrap();
        assert_near(found, cdf(least), 1e-15, &format!("Clark yield at {target} ps against Phi(min_i (T - mu_i)/sigma_i)"));
    }
}

// E[max_i(mu_i + sigma_i Z)^k] for one standard normal Z, by 3-point
// Gauss-Legendre on 0.01-wide panels over [-12, 12].
fn comonotone_moment(stages: &[Gaussian], power: i32) -> f64 {
    let nodes = [(-(0.6f64).sqrt(), 5.0 / 9.0), (0.0, 8.0 / 9.0), ((0.6f64).sqrt(), 5.0 / 9.0)];
    let (panels, width) = (2400, 0.01);
    let mut sum = 0.0;
    for panel in 0..panels {
        let centre = -12.0 + (panel as f64 + 0.5) * width;
        for (node, weight) in nodes {
            let z = centre + 0.5 * width * node;
            let top = stages.iter().map(|stage| stage.mean + stage.sigma * z).fold(f64::NEG_INFINITY, f64::max);
            sum += weight * 0.5 * width * top.powi(power) * pdf(z);
        }
    }
    sum
}

#[test]
fn perfectly_correlated_pair_with_unequal_sigmas() {
    // a = |sigma_1 - sigma_2| = 2, so the pair is not degenerate and Clark's
    // moments must be those of max(100 + 4 Z, 104 + 2 Z)
    let stages = load("perfectly_correlated.toml");
    let pair = &stages.stages[..2];
    let found = maximum(pair[0], pair[1], stages.correlation[0][1]).unwrap();
    assert_eq!(found.degenerate, None);
    let mean = comonotone_moment(pair, 1);
    let sigma = (comonotone_moment(pair, 2) - mean * mean).sqrt();
    assert_near(found.mean, mean, 1e-6, "Clark mean at rho = 1");
    assert_near(found.sigma, sigma, 1e-6, "Clark sigma at rho = 1");

    // all three fold to finite figures
    let all = fold(&stages.stages, &stages.correlation).unwrap();
    assert!(all.mean.is_finite() && all.sigma.is_finite() && all.sigma > 0.0, "fold gave {} and {}", all.mean, all.sigma);
}

#[test]
fn perfectly_correlated_integral_gives_the_least_deviate() {
    // needs the multivariate normal integral
    let stages = load("perfectly_correlated.toml");
    for target in [100.0, 104.0, 106.0, 110.0] {
        let least: f64 = stages.stages.iter().map(|stage| (target - stage.mean) / stage.sigma).fold(f64::INFINITY, f64::min);
        let estimate = integral_yield(&stages.stages, &stages.correlation, target).unwrap();
        assert_near(estimate.value, cdf(least), 2e-4, &format!("integral at {target} ps against Phi(min_i (T - mu_i)/sigma_i)"));
    }
}

// ---------------------------------------------------------------------------
// Correlated stages against the integral (design review D11)
// ---------------------------------------------------------------------------

// Mean and sigma of the maximum from the multivariate normal integral G(x)
// of every stage at or below x: E[Y] = L + int (1 - G) dx and
// E[(Y - L)^2] = 2 int (x - L)(1 - G) dx over [L, U], with L and U the
// greatest mu_i - 8 sigma_i and mu_i + 8 sigma_i, by 3-point Gauss-Legendre
// on 12 panels. On a Gaussian G of the same mean and sigma this rule is off
// by 1e-5 ps, and it takes 36 integrals.
fn integral_moments(stages: &Stages) -> Result<(f64, f64)> {
    let low = stages.stages.iter().map(|stage| stage.mean - 8.0 * stage.sigma).fold(f64::NEG_INFINITY, f64::max);
    let high = stages.stages.iter().map(|stage| stage.mean + 8.0 * stage.sigma).fold(f64::NEG_INFINITY, f64::max);
    let nodes = [(-(0.6f64).sqrt(), 5.0 / 9.0), (0.0, 8.0 / 9.0), ((0.6f64).sqrt(), 5.0 / 9.0)];
    let panels = 12;
    let width = (high - low) / panels as f64;
    let (mut first, mut second) = (0.0, 0.0);
    for panel in 0..panels {
        let centre = low + (panel as f64 + 0.5) * width;
        for (node, weight) in nodes {
            let x = centre + 0.5 * width * node;
            let tail = 1.0 - integral_yield(&stages.stages, &stages.correlation, x)?.value;
            first += weight * 0.5 * width * tail;
            second += weight * 0.5 * width * (x - low) * tail;
        }
    }
    Ok((low + first, (2.0 * second - first * first).sqrt()))
}

#[test]
fn four_correlated_stages_against_the_integral() {
    // needs the multivariate normal integral
    let stages = load("four_correlated.toml");
    let (mean, sigma) = integral_moments(&stages).unwrap();
    let found = fold(&stages.stages, &stages.correlation).unwrap();
    assert!(
        (found.mean - mean).abs() <= CORRELATED_MEAN * sigma,
        "Clark mean {:.4} ps against the integral's {mean:.4} ps, off by more than {:.4} ps",
        found.mean,
        CORRELATED_MEAN * sigma
    );
    assert!(
        (found.sigma - sigma).abs() <= CORRELATED_SIGMA * sigma,
        "Clark sigma {:.4} ps against the integral's {sigma:.4} ps, off by more than {:.4} ps",
        found.sigma,
        CORRELATED_SIGMA * sigma
    );
}

#[test]
fn four_correlated_yields_against_the_integral() {
    // needs the multivariate normal integral. The Clark Gaussian yield was
    // 2.2 points from the sampled yield at the Clark mean and 1.1 points at
    // two sigma above it on this set.
    let stages = load("four_correlated.toml");
    let found = fold(&stages.stages, &stages.correlation).unwrap();
    for steps in [0.0, 1.0, 2.0] {
        let target = found.mean + steps * found.sigma;
        let clark = gaussian_yield(Gaussian { mean: found.mean, sigma: found.sigma }, target).unwrap();
        let integral = integral_yield(&stages.stages, &stages.correlation, target).unwrap();
        assert_near(clark, integral.value, 0.03, &format!("Clark yield against the integral at {target:.3} ps"));
    }
}

#[test]
fn integral_of_independent_stages_is_the_idd_product() {
    // needs the multivariate normal integral
    let stages = load("four_independent.toml");
    for target in [103.0, 106.0, 110.0] {
        let integral = integral_yield(&stages.stages, &stages.correlation, target).unwrap();
        assert_near(integral.value, idd_yield(&stages.stages, target).unwrap(), 2e-4, &format!("integral against equation 6 at {target} ps"));
    }
}

// ---------------------------------------------------------------------------
// Stage bound (design review R5)
// ---------------------------------------------------------------------------

const TARGET: f64 = 120.0;
const WANTED: f64 = 0.95;
const SIGMAS: [f64; 4] = [4.0, 5.0, 3.0, 4.5];

// stages whose limit of the chosen kind is exactly the target
fn at_limit(deviate: f64) -> Vec<Gaussian> {
    SIGMAS.iter().map(|&sigma| Gaussian { mean: TARGET - sigma * deviate, sigma }).collect()
}

#[test]
fn stage_deviates_against_hand_values() {
    // P_D = 0.95, n = 4: Phi^-1(0.95) = 1.644854, 0.95^(1/4) = 0.987259 and
    // Phi^-1 of it = 2.234002, Phi^-1(1 - 0.05/4) = Phi^-1(0.9875) = 2.241403
    let z = deviates(WANTED, 4).unwrap();
    assert_near(z.necessary, 1.644_853_626_951_472_7, 1e-12, "equation 21 deviate");
    assert_near(z.independent, 2.234_002_475_225_012, 1e-12, "independent deviate");
    assert_near(z.any_correlation, 2.241_402_727_604_945_4, 1e-12, "any-correlation deviate");
}

#[test]
fn independent_stages_at_the_allowed_limit_reach_the_yield() {
    let z = deviates(WANTED, 4).unwrap();
    let stages = at_limit(z.independent);
    for limit in bound::limits(&stages, WANTED).unwrap() {
        assert_near(limit.independent, TARGET, 1e-9, "independent limit");
    }
    let reached = idd_yield(&stages, TARGET).unwrap();
    assert!(reached >= WANTED - 1e-12, "IDD yield {reached} at the independent limit, below {WANTED}");

    // the limit for any correlation holds for independent stages too
    let reached = idd_yield(&at_limit(z.any_correlation), TARGET).unwrap();
    assert!(reached >= WANTED, "IDD yield {reached} at the any-correlation limit, below {WANTED}");
}

#[test]
fn independent_stages_at_the_necessary_limit_fall_short() {
    // 0.95^4 = 0.8145
    let z = deviates(WANTED, 4).unwrap();
    let stages = at_limit(z.necessary);
    for limit in bound::limits(&stages, WANTED).unwrap() {
        assert_near(limit.necessary, TARGET, 1e-9, "necessary limit");
    }
    let reached = idd_yield(&stages, TARGET).unwrap();
    assert_near(reached, WANTED.powi(4), 1e-12, "IDD yield at the necessary limit");
    assert!(reached < WANTED - 0.1);
}

#[test]
fn correlated_stages_at_the_limits() {
    // needs the multivariate normal integral
    let correlation = load("four_correlated.toml").correlation;
    let z = deviates(WANTED, 4).unwrap();

    let allowed = at_limit(z.any_correlation);
    for limit in bound::limits(&allowed, WANTED).unwrap() {
        assert_near(limit.any_correlation, TARGET, 1e-9, "any-correlation limit");
    }
    let reached = integral_yield(&allowed, &correlation, TARGET).unwrap();
    assert!(reached.value >= WANTED, "integral yield {} at the any-correlation limit, below {WANTED}", reached.value);

    let necessary = integral_yield(&at_limit(z.necessary), &correlation, TARGET).unwrap();
    assert!(necessary.value < WANTED - 0.01, "integral yield {} at the necessary limit alone reaches {WANTED}", necessary.value);
}

#[test]
fn pipeline_limit_is_the_greatest_stage_limit() {
    let stages = load("four_correlated.toml");
    let limits = bound::limits(&stages.stages, WANTED).unwrap();
    let pipeline = bound::pipeline(&limits).unwrap();
    // stage_2, 101 + 5 z, is the greatest under every limit
    let z = deviates(WANTED, 4).unwrap();
    assert_eq!(pipeline.necessary, 101.0 + 5.0 * z.necessary);
    assert_eq!(pipeline.any_correlation, 101.0 + 5.0 * z.any_correlation);
    assert!(pipeline.necessary < pipeline.independent && pipeline.independent < pipeline.any_correlation);
}

#[test]
fn target_and_yield_out_of_range_fail() {
    let stages = load("four_correlated.toml");
    for target in [0.0, -5.0, f64::NAN, f64::INFINITY] {
        assert!(message(analyse(&stages, target)).contains("not a finite positive delay"), "target {target}");
    }
    for wanted in [0.0, 1.0, -0.1, 1.5, f64::NAN] {
        assert!(message(bound::limits(&stages.stages, wanted)).contains("not strictly between 0 and 1"), "yield {wanted}");
    }
}

// ---------------------------------------------------------------------------
// Non-finite figures
// ---------------------------------------------------------------------------

#[test]
fn non_finite_figures_fail() {
    let good = Gaussian { mean: 100.0, sigma: 4.0 };
    assert!(message(maximum(Gaussian { mean: f64::NAN, sigma: 4.0 }, good, 0.0)).contains("not finite"));
    assert!(message(maximum(good, Gaussian { mean: 100.0, sigma: f64::INFINITY }, 0.0)).contains("sigma"));
    assert!(message(maximum(good, Gaussian { mean: 100.0, sigma: 0.0 }, 0.0)).contains("sigma"));
    assert!(message(maximum(good, good, f64::NAN)).contains("correlation NaN is not finite"));

    let stages = gaussians(&[(100.0, 4.0), (101.0, 5.0), (99.0, 3.0)]);
    let mut matrix = identity(3);
    matrix[1][2] = f64::NAN;
    assert!(message(fold(&stages, &matrix)).contains("not finite"));
    assert!(message(fold(&stages, &identity(2))).contains("2 rows for 3 stages"));

    assert!(message(idd_yield(&stages, f64::NAN)).contains("not a finite positive delay"));
    assert!(message(gaussian_yield(Gaussian { mean: 100.0, sigma: f64::NAN }, 105.0)).contains("sigma"));
    assert!(message(independent_moments(&gaussians(&[(100.0, 4.0), (f64::INFINITY, 1.0)]))).contains("not finite"));
    assert!(message(lrr_bound(&gaussians(&[(100.0, 4.0), (101.0, -1.0)]))).contains("sigma"));
}

// ---------------------------------------------------------------------------
// Compared models
// ---------------------------------------------------------------------------

#[test]
fn lrr_bound_against_hand_calculation() {
    // Two N(100, 2^2): sum P(X_i > c) = 1 at c = 100, and equation 15 in its
    // Gaussian form gives 100 + 2 (2 phi(0) + 0) = 101.595769 ps. The
    // transcription's sigma^2 phi(c) would give about 100 ps.
    let found = lrr_bound(&gaussians(&[(100.0, 2.0), (100.0, 2.0)])).unwrap();
    assert_near(found.c.unwrap(), 100.0, 1e-9, "c of equation 14");
    assert_near(found.bound, 101.595_769_121_605_73, 1e-9, "LRR bound");

    // one stage: the mean itself
    let found = lrr_bound(&gaussians(&[(100.0, 2.0)])).unwrap();
    assert_eq!((found.c, found.bound), (None, 100.0));
}

#[test]
fn lrr_bound_lies_above_the_mean() {
    let stages = load("four_independent.toml");
    let found = lrr_bound(&stages.stages).unwrap();
    let c = found.c.unwrap();
    let sum: f64 = stages.stages.iter().map(|stage| 1.0 - cdf((c - stage.mean) / stage.sigma)).sum();
    assert_near(sum, 1.0, 1e-12, "equation 14 at c");
    let integral = independent_moments(&stages.stages).unwrap();
    assert!(found.bound > integral.mean, "LRR bound {} below the mean {}", found.bound, integral.mean);
}

#[test]
fn integrals_of_one_stage() {
    let found = independent_moments(&gaussians(&[(100.0, 4.0)])).unwrap();
    assert_near(found.mean, 100.0, 1e-9, "equation 11, one stage");
    assert_near(found.sigma, 4.0, 1e-9, "equation 12, one stage");
    assert_near(found.second_moment, 100.0 * 100.0 + 16.0, 1e-7, "second moment, one stage");
    assert!(found.error <= 1e-6 * 4.0);
}

#[test]
fn analysis_of_the_correlated_example() {
    let stages = load("four_correlated.toml");
    let found = analyse(&stages, 110.0).unwrap();
    let folded = fold(&stages.stages, &stages.correlation).unwrap();
    assert_eq!((found.fold.mean, found.fold.sigma), (folded.mean, folded.sigma));
    assert_eq!(found.gaussian, cdf((110.0 - folded.mean) / folded.sigma));
    assert_eq!(found.idd, idd_yield(&stages.stages, 110.0).unwrap());
    assert!(found.lrr.bound > found.moments.mean);
}

// ---------------------------------------------------------------------------
// Stage files
// ---------------------------------------------------------------------------

#[test]
fn stage_files_load() {
    let stages = load("four_correlated.toml");
    assert_eq!(stages.names, ["stage_1", "stage_2", "stage_3", "stage_4"]);
    assert_eq!(stages.stages[1], Gaussian { mean: 101.0, sigma: 5.0 });
    assert_eq!(stages.correlation[2][3], 0.4);
    assert!(!stages.independent());
    assert!(load("four_independent.toml").independent());
    assert_eq!(load("perfectly_correlated.toml").correlation[0][2], ABOVE_ONE);
}

#[test]
fn least_eigenvalue_of_known_matrices() {
    assert_near(least_eigenvalue(&[vec![1.0, 0.6], vec![0.6, 1.0]]).unwrap(), 0.4, 1e-14, "2 by 2");
    // rho = -0.5 on every pair of three: eigenvalues 1.5, 1.5 and 0
    let matrix = vec![vec![1.0, -0.5, -0.5], vec![-0.5, 1.0, -0.5], vec![-0.5, -0.5, 1.0]];
    assert_near(least_eigenvalue(&matrix).unwrap(), 0.0, 1e-14, "3 by 3, singular");
    let matrix = vec![vec![1.0, 0.9, -0.9], vec![0.9, 1.0, 0.9], vec![-0.9, 0.9, 1.0]];
    assert_near(least_eigenvalue(&matrix).unwrap(), -0.8, 1e-14, "3 by 3, indefinite");
}

// the correlated example with one substitution, checked to have taken place
fn changed(from: &str, to: &str) -> String {
    let text = std::fs::read_to_string(case("four_correlated.toml")).unwrap();
    assert!(text.contains(from), "four_correlated.toml has no {from:?}");
    text.replacen(from, to, 1)
}

#[test]
fn malformed_stage_files_fail() {
    let indefinite = "[[1.0, 0.9, -0.9, 0.0], [0.9, 1.0, 0.9, 0.0], [-0.9, 0.9, 1.0, 0.0], [0.0, 0.0, 0.0, 1.0]]";
    let matrix_start = "[\n    [1.0, 0.6, 0.3, 0.1],\n    [0.6, 1.0, 0.5, 0.2],\n    [0.3, 0.5, 1.0, 0.4],\n    [0.1, 0.2, 0.4, 1.0],\n]";
    let cases = [
        ("not TOML", changed("correlation = [", "correlation = [[["), "TOML"),
        ("unknown key at the top", changed("correlation =", "unit = \"ps\"\ncorrelation ="), "unknown field `unit`"),
        ("unknown key in a stage", changed("sigma = 4.0\n", "sigma = 4.0\nskew  = 0.1\n"), "unknown field `skew`"),
        ("missing sigma", changed("sigma = 4.0\n", ""), "missing field `sigma`"),
        ("missing correlation", changed(&format!("correlation = {matrix_start}"), ""), "missing field `correlation`"),
        ("text for a mean", changed("mean  = 100.0", "mean  = \"100\""), "invalid type"),
        ("zero sigma", changed("sigma = 4.0", "sigma = 0.0"), "sigma 0 ps is not finite and above 0"),
        ("negative sigma", changed("sigma = 4.0", "sigma = -4.0"), "sigma -4 ps is not finite and above 0"),
        ("infinite sigma", changed("sigma = 4.0", "sigma = inf"), "sigma inf ps"),
        ("NaN mean", changed("mean  = 100.0", "mean  = nan"), "mean NaN ps is not a finite positive delay"),
        ("negative mean", changed("mean  = 100.0", "mean  = -100.0"), "mean -100 ps is not a finite positive delay"),
        ("NaN correlation", changed("[0.6, 1.0, 0.5, 0.2]", "[0.6, 1.0, 0.5, nan]"), "correlation [2][4] is not finite"),
        ("not symmetric", changed("[1.0, 0.6, 0.3, 0.1]", "[1.0, 0.6, 0.35, 0.1]"), "not symmetric: [1][3] is 0.35 and [3][1] is 0.3"),
        ("diagonal not 1", changed("[1.0, 0.6, 0.3, 0.1]", "[0.99, 0.6, 0.3, 0.1]"), "correlation [1][1] of stage stage_1 is 0.99, not 1"),
        (
            "correlation above 1",
            changed("[1.0, 0.6, 0.3, 0.1],\n    [0.6,", "[1.0, 1.5, 0.3, 0.1],\n    [1.5,"),
            "correlation [1][2] is 1.5, outside [-1, 1]",
        ),
        ("not positive semidefinite", changed(matrix_start, indefinite), "not positive semidefinite: its least eigenvalue is -8.0"),
        ("short row", changed("[1.0, 0.6, 0.3, 0.1]", "[1.0, 0.6, 0.3]"), "correlation row 1 has 3 entries for 4 stages"),
        ("row missing", changed("    [0.1, 0.2, 0.4, 1.0],\n", ""), "correlation matrix has 3 rows for 4 stages"),
        ("name twice", changed("\"stage_2\"", "\"stage_1\""), "stage stage_1 is named twice"),
        ("empty name", changed("\"stage_2\"", "\"  \""), "a stage has an empty name"),
        ("no stage", "correlation = []\nstage = []\n".to_string(), "no stage"),
    ];
    for (label, text, expected) in cases {
        let error = message(Stages::parse(&text));
        assert!(error.contains(expected), "{label}: {error}");
    }

    // a missing file
    assert!(message(Stages::load(&case("absent.toml"))).contains("reading stages file"));
}

// ---------------------------------------------------------------------------
// Second computation: fixed-seed sampling of the same Gaussian model
// ---------------------------------------------------------------------------

const SAMPLES: usize = 200_000;
const SEED: u64 = 20_240_611;

// pipeline delay of every sample
fn sampled_maxima(stages: &[Gaussian], correlation: &[Vec<f64>], seed: u64) -> Vec<f64> {
    let lower = cholesky(correlation);
    let mut normals = Normals::new(seed);
    let mut draws = vec![0.0; stages.len()];
    (0..SAMPLES)
        .map(|_| {
            draws.iter_mut().for_each(|draw| *draw = normals.next());
            (0..stages.len())
                .map(|i| {
                    let shared: f64 = (0..=i).map(|k| lower[i][k] * draws[k]).sum();
                    stages[i].mean + stages[i].sigma * shared
                })
                .fold(f64::NEG_INFINITY, f64::max)
        })
        .collect()
}

struct Sampled {
    mean:  f64,
    sigma: f64,
}

fn summary(maxima: &[f64]) -> Sampled {
    let count = maxima.len() as f64;
    let mean = maxima.iter().sum::<f64>() / count;
    let variance = maxima.iter().map(|value| (value - mean).powi(2)).sum::<f64>() / (count - 1.0);
    Sampled { mean, sigma: variance.sqrt() }
}

fn share_at_or_below(maxima: &[f64], target: f64) -> f64 {
    maxima.iter().filter(|value| **value <= target).count() as f64 / maxima.len() as f64
}

// Four standard errors: sigma/sqrt(N) on a mean, sigma/sqrt(2N) on a sigma
// and sqrt(p(1 - p)/N) on a yield, with N = 200,000.
fn mean_error(sigma: f64) -> f64 {
    4.0 * sigma / (SAMPLES as f64).sqrt()
}

fn sigma_error(sigma: f64) -> f64 {
    4.0 * sigma / (2.0 * SAMPLES as f64).sqrt()
}

fn yield_error(p: f64) -> f64 {
    4.0 * (p * (1.0 - p) / SAMPLES as f64).sqrt()
}

#[test]
fn sampled_independent_stages() {
    let stages = load("four_independent.toml");
    let maxima = sampled_maxima(&stages.stages, &stages.correlation, SEED);
    let sampled = summary(&maxima);

    let found = fold(&stages.stages, &stages.correlation).unwrap();
    let mean_allowance = INDEPENDENT_MEAN * sampled.sigma + mean_error(sampled.sigma);
    let sigma_allowance = INDEPENDENT_SIGMA * sampled.sigma + sigma_error(sampled.sigma);
    assert_near(found.mean, sampled.mean, mean_allowance, "Clark mean against the sampled mean");
    assert_near(found.sigma, sampled.sigma, sigma_allowance, "Clark sigma against the sampled sigma");

    // equation 6 is exact for this model
    for target in [103.0, 106.0, 110.0] {
        let idd = idd_yield(&stages.stages, target).unwrap();
        assert_near(idd, share_at_or_below(&maxima, target), yield_error(idd), &format!("IDD yield against the sampled yield at {target} ps"));
    }

    // and so are equations 11 and 12
    let integral = independent_moments(&stages.stages).unwrap();
    assert_near(integral.mean, sampled.mean, mean_error(sampled.sigma), "equation 11 against the sampled mean");
    assert_near(integral.sigma, sampled.sigma, sigma_error(sampled.sigma), "equation 12 against the sampled sigma");
}

#[test]
fn sampled_correlated_stages_against_clark() {
    let stages = load("four_correlated.toml");
    let maxima = sampled_maxima(&stages.stages, &stages.correlation, SEED + 1);
    let sampled = summary(&maxima);
    eprintln!("four_correlated sampled: mean {:.4} ps, sigma {:.4} ps of {SAMPLES}", sampled.mean, sampled.sigma);

    let (backward_stages, backward_matrix) = reversed(&stages);
    let forward = fold(&stages.stages, &stages.correlation).unwrap();
    let backward = fold(&backward_stages, &backward_matrix).unwrap();
    let mean_allowance = CORRELATED_MEAN * sampled.sigma + mean_error(sampled.sigma);
    let sigma_allowance = CORRELATED_SIGMA * sampled.sigma + sigma_error(sampled.sigma);
    for (label, found) in [("stage order", forward), ("reversed", backward)] {
        assert_near(found.mean, sampled.mean, mean_allowance, &format!("{label}: Clark mean against the sampled mean"));
        assert_near(found.sigma, sampled.sigma, sigma_allowance, &format!("{label}: Clark sigma against the sampled sigma"));
    }
}

#[test]
fn sampled_correlated_stages_against_the_integral() {
    // needs the multivariate normal integral
    let stages = load("four_correlated.toml");
    let maxima = sampled_maxima(&stages.stages, &stages.correlation, SEED + 2);
    for target in [102.0, 106.0, 110.0] {
        let integral = integral_yield(&stages.stages, &stages.correlation, target).unwrap();
        let sampled = share_at_or_below(&maxima, target);
        eprintln!("four_correlated at {target} ps: integral {:.4} %, sampled {:.4} % of {SAMPLES}", integral.value * 100.0, sampled * 100.0);
        assert_near(integral.value, sampled, yield_error(sampled) + 1e-4, &format!("integral yield against the sampled yield at {target} ps"));
    }
}
