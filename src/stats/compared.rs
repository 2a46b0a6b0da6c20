// ---------------------------------------------------------------------------
// compared.rs  LRR bound and integrals of independent stages
// ---------------------------------------------------------------------------

use anyhow::{Result, bail, ensure};

use super::clark::Gaussian;
use super::normal::{cdf, pdf};

// ---------------------------------------------------------------------------
// Bound of Lai, Robinson and Ross
// ---------------------------------------------------------------------------

pub const HALVINGS: usize = 200;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Lrr {
    // root of equation 14; none for one stage, whose bound is its mean
    pub c:     Option<f64>,
    pub bound: f64,
}

fn exceedances(stages: &[Gaussian], c: f64) -> f64 {
    stages.iter().map(|stage| cdf((stage.mean - c) / stage.sigma)).sum()
}

// Equation 14 solved for c by bisection, then equation 15 in its Gaussian
// form: c + sum of sigma_i phi(z_i) + (m_i - c)(1 - Phi(z_i)), z_i = (c - m_i)/sigma_i.
pub fn lrr_bound(stages: &[Gaussian]) -> Result<Lrr> {
    ensure!(!stages.is_empty(), "no stage");
    for stage in stages {
        Gaussian::new(stage.mean, stage.sigma)?;
    }

    // One stage exceeds c with probability 1 only as c goes to minus infinity,
    // where the bound tends to the stage's own mean.
    if stages.len() == 1 {
        return Ok(Lrr { c: None, bound: stages[0].mean });
    }

    // bracket, sum above 1 at low and below 1 at high
    let mut low = stages.iter().map(|stage| stage.mean - 10.0 * stage.sigma).fold(f64::INFINITY, f64::min);
    let mut high = stages.iter().map(|stage| stage.mean + 10.0 * stage.sigma).fold(f64::NEG_INFINITY, f64::max);
    ensure!(exceedances(stages, low) > 1.0 && exceedances(stages, high) < 1.0, "equation 14 has no root in [{low}, {high}] ps");

    for _ in 0..HALVINGS {
        let middle = 0.5 * (low + high);
        if middle <= low || middle >= high {
            break;
        }
        if exceedances(stages, middle) > 1.0 { low = middle } else { high = middle }
    }
    let c = 0.5 * (low + high);

    let tail: f64 = stages
        .iter()
        .map(|stage| {
            let z = (c - stage.mean) / stage.sigma;
            stage.sigma * pdf(z) + (stage.mean - c) * (1.0 - cdf(z))
        })
        .sum();
    let bound = c + tail;
    ensure!(bound.is_finite(), "LRR bound {bound} is not finite");
    Ok(Lrr { c: Some(c), bound })
}

// ---------------------------------------------------------------------------
// Integrals of equations 11 and 12
// ---------------------------------------------------------------------------

// range of the integrals, in sigmas about the stage means
pub const SPAN: f64 = 10.0;
// panel width, as a share of the least sigma
pub const PANEL: f64 = 0.5;
pub const MAX_PANELS: usize = 20_000;
// the rule against twice its panels, as a share of the least sigma
pub const TOLERANCE: f64 = 1e-6;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Moments {
    pub mean:  f64,
    pub second_moment: f64,
    pub sigma: f64,
    // mean and sigma against the rule on twice the panels, ps
    pub error:  f64,
    pub panels: usize,
}

// five-point Gauss-Legendre on [-1, 1]
fn gauss_legendre() -> [(f64, f64); 5] {
    let inner = (5.0 - 2.0 * (10.0f64 / 7.0).sqrt()).sqrt() / 3.0;
    let outer = (5.0 + 2.0 * (10.0f64 / 7.0).sqrt()).sqrt() / 3.0;
    let inner_weight = (322.0 + 13.0 * 70.0f64.sqrt()) / 900.0;
    let outer_weight = (322.0 - 13.0 * 70.0f64.sqrt()) / 900.0;
    [(-outer, outer_weight), (-inner, inner_weight), (0.0, 128.0 / 225.0), (inner, inner_weight), (outer, outer_weight)]
}

// (integral of 1 - F, integral of (x - low)(1 - F)) over [low, high]
fn tail_integrals(stages: &[Gaussian], low: f64, high: f64, panels: usize) -> (f64, f64) {
    let rule = gauss_legendre();
    let width = (high - low) / panels as f64;
    let (mut first, mut second) = (0.0, 0.0);
    for panel in 0..panels {
        let centre = low + (panel as f64 + 0.5) * width;
        for (node, weight) in rule {
            let x = centre + 0.5 * width * node;
            let below: f64 = stages.iter().map(|stage| cdf((x - stage.mean) / stage.sigma)).product();
            let tail = 1.0 - below;
            first += weight * tail;
            second += weight * (x - low) * tail;
        }
    }
    (0.5 * width * first, 0.5 * width * second)
}

// Mean and second moment of the maximum of independent stages. The paper
// integrates from 0, which holds for positive delays. Here the lower limit is
// L = max_i(mu_i - 10 sigma_i), below which F = prod Phi_i is under 1e-23,
// so E[Y] = L + int (1 - F) dx and E[(Y - L)^2] = 2 int (x - L)(1 - F) dx.
// Equation 12 as printed carries x^2 where the tail form of a second moment
// has 2x; the code uses 2x.
pub fn independent_moments(stages: &[Gaussian]) -> Result<Moments> {
    ensure!(!stages.is_empty(), "no stage");
    for stage in stages {
        Gaussian::new(stage.mean, stage.sigma)?;
    }
    let low = stages.iter().map(|stage| stage.mean - SPAN * stage.sigma).fold(f64::NEG_INFINITY, f64::max);
    let high = stages.iter().map(|stage| stage.mean + SPAN * stage.sigma).fold(f64::NEG_INFINITY, f64::max);
    let least_sigma = stages.iter().map(|stage| stage.sigma).fold(f64::INFINITY, f64::min);
    let panels = (((high - low) / (PANEL * least_sigma)).ceil() as usize).clamp(8, MAX_PANELS);

    let moments = |panels: usize| {
        let (first, second) = tail_integrals(stages, low, high, panels);
        let mean = low + first;
        let variance = 2.0 * second - first * first;
        (mean, variance)
    };
    let (mean, variance) = moments(panels);
    let (fine_mean, fine_variance) = moments(2 * panels);
    if !mean.is_finite() || !variance.is_finite() || !fine_mean.is_finite() || !fine_variance.is_finite() {
        bail!("integrals of equations 11 and 12 are not finite");
    }
    ensure!(variance > 0.0 && fine_variance > 0.0, "integral of equation 12 gives a variance of {variance:e}");
    let sigma = variance.sqrt();
    let error = (mean - fine_mean).abs().max((sigma - fine_variance.sqrt()).abs());
    ensure!(
        error <= TOLERANCE * least_sigma,
        "integrals of equations 11 and 12 moved by {error:e} ps on {} panels, over {:e}",
        2 * panels,
        TOLERANCE * least_sigma
    );
    Ok(Moments { mean, second_moment: variance + mean * mean, sigma, error, panels })
}
