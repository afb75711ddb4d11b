// ============================================================================
// table.rs : bicubic Hermite interpolation on a rectilinear grid
// ============================================================================
//
// A surface is given by its values on a grid whose axes may be unevenly
// spaced. Slopes come from the table: the three-point derivative of unevenly
// spaced data at inner nodes and the one-sided three-point formula at the ends,
// so a quadratic in either axis is reproduced exactly. The cross slope is the
// same derivative applied to the first slopes. Within a cell the surface is the
// bicubic Hermite patch of the four corners, so the value and both partial
// derivatives are continuous from cell to cell, as Newton needs them.

use anyhow::{bail, Result};

// Each node holds f, df/dx, df/dy and d2f/dxdy together, so a patch reads
// four contiguous records
#[derive(Clone, Debug)]
pub struct Bicubic {
    x: Vec<f64>,
    y: Vec<f64>,
    nodes: Vec<[f64; 4]>,
}

// Value and its partial derivatives at one point
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Sample {
    pub value: f64,
    pub d_x: f64,
    pub d_y: f64,
}

// Cell and local coordinates of a point, found once for every surface that
// shares the axes
#[derive(Clone, Copy, Debug)]
pub struct Place {
    i: usize,
    j: usize,
    hx: f64,
    hy: f64,
    // Hermite weights and their slopes in each direction, ready for every surface
    bt: [f64; 4],
    dt: [f64; 4],
    bu: [f64; 4],
    du: [f64; 4],
}

pub fn check_axis(name: &str, axis: &[f64]) -> Result<()> {
    if axis.len() < 3 {
        bail!("axis {name} has {} points; interpolation needs at least 3", axis.len());
    }
    for pair in axis.windows(2) {
        if !(pair[0].is_finite() && pair[1].is_finite() && pair[1] > pair[0]) {
            bail!("axis {name} does not rise strictly at {} then {}", pair[0], pair[1]);
        }
    }
    Ok(())
}

// First derivative at every node of `values` over `axis`
fn slopes(axis: &[f64], values: &[f64]) -> Vec<f64> {
    let n = axis.len();
    let mut out = vec![0.0; n];
    for i in 0..n {
        let (a, b, c, at) = if i == 0 {
            (0, 1, 2, 0)
        } else if i == n - 1 {
            (n - 3, n - 2, n - 1, 2)
        } else {
            (i - 1, i, i + 1, 1)
        };
        let (x0, x1, x2) = (axis[a], axis[b], axis[c]);
        let (f0, f1, f2) = (values[a], values[b], values[c]);
        // derivative of the parabola through the three points, at the node
        let x = [x0, x1, x2][at];
        let w0 = ((x - x1) + (x - x2)) / ((x0 - x1) * (x0 - x2));
        let w1 = ((x - x0) + (x - x2)) / ((x1 - x0) * (x1 - x2));
        let w2 = ((x - x0) + (x - x1)) / ((x2 - x0) * (x2 - x1));
        out[i] = w0 * f0 + w1 * f1 + w2 * f2;
    }
    out
}

fn basis(t: f64) -> ([f64; 4], [f64; 4]) {
    let t2 = t * t;
    let t3 = t2 * t;
    // h00, h01 (values at 0 and 1), h10, h11 (slopes at 0 and 1)
    let value = [2.0 * t3 - 3.0 * t2 + 1.0, -2.0 * t3 + 3.0 * t2, t3 - 2.0 * t2 + t, t3 - t2];
    let slope = [6.0 * t2 - 6.0 * t, -6.0 * t2 + 6.0 * t, 3.0 * t2 - 4.0 * t + 1.0, 3.0 * t2 - 2.0 * t];
    (value, slope)
}

// Index of the interval holding v, the last one for the axis's end
fn interval(axis: &[f64], v: f64) -> Option<usize> {
    if !(v >= axis[0] && v <= axis[axis.len() - 1]) {
        return None;
    }
    let above = axis.partition_point(|&node| node <= v);
    Some(above.saturating_sub(1).min(axis.len() - 2))
}

impl Bicubic {
    // `f` holds the values with x as the outer index: f[i * y.len() + j]
    pub fn new(x: Vec<f64>, y: Vec<f64>, f: Vec<f64>) -> Result<Bicubic> {
        check_axis("x", &x)?;
        check_axis("y", &y)?;
        let (nx, ny) = (x.len(), y.len());
        if f.len() != nx * ny {
            bail!("surface has {} values for a {nx} by {ny} grid", f.len());
        }
        if let Some(at) = f.iter().position(|v| !v.is_finite()) {
            bail!("surface value {} at x {} y {} is not finite", f[at], x[at / ny], y[at % ny]);
        }
        let mut fx = vec![0.0; nx * ny];
        let mut fy = vec![0.0; nx * ny];
        let mut fxy = vec![0.0; nx * ny];
        for i in 0..nx {
            let row = &f[i * ny..(i + 1) * ny];
            fy[i * ny..(i + 1) * ny].copy_from_slice(&slopes(&y, row));
        }
        for j in 0..ny {
            let column: Vec<f64> = (0..nx).map(|i| f[i * ny + j]).collect();
            let column_y: Vec<f64> = (0..nx).map(|i| fy[i * ny + j]).collect();
            for (i, (d, dd)) in slopes(&x, &column).into_iter().zip(slopes(&x, &column_y)).enumerate() {
                fx[i * ny + j] = d;
                fxy[i * ny + j] = dd;
            }
        }
        let nodes = (0..nx * ny).map(|k| [f[k], fx[k], fy[k], fxy[k]]).collect();
        Ok(Bicubic { x, y, nodes })
    }

    pub fn x(&self) -> &[f64] {
        &self.x
    }

    pub fn y(&self) -> &[f64] {
        &self.y
    }

    // Value at a grid node
    pub fn node(&self, i: usize, j: usize) -> f64 {
        self.nodes[i * self.y.len() + j][0]
    }

    // None when the point lies outside the grid (ends included)
    pub fn place(&self, x: f64, y: f64) -> Option<Place> {
        let i = interval(&self.x, x)?;
        let j = interval(&self.y, y)?;
        let hx = self.x[i + 1] - self.x[i];
        let hy = self.y[j + 1] - self.y[j];
        let (bt, dt) = basis((x - self.x[i]) / hx);
        let (bu, du) = basis((y - self.y[j]) / hy);
        Some(Place { i, j, hx, hy, bt, dt, bu, du })
    }

    pub fn at(&self, place: &Place) -> Sample {
        let ny = self.y.len();
        let (bt, dt, bu, du) = (&place.bt, &place.dt, &place.bu, &place.du);
        let (mut value, mut d_x, mut d_y) = (0.0, 0.0, 0.0);
        for a in 0..2 {
            for b in 0..2 {
                let [f, fx, fy, fxy] = self.nodes[(place.i + a) * ny + place.j + b];
                let fx = fx * place.hx;
                let fy = fy * place.hy;
                let fxy = fxy * place.hx * place.hy;
                let (va, sa, vb, sb) = (bt[a], bt[2 + a], bu[b], bu[2 + b]);
                let (dva, dsa, dvb, dsb) = (dt[a], dt[2 + a], du[b], du[2 + b]);
                value += f * va * vb + fx * sa * vb + fy * va * sb + fxy * sa * sb;
                d_x += f * dva * vb + fx * dsa * vb + fy * dva * sb + fxy * dsa * sb;
                d_y += f * va * dvb + fx * sa * dvb + fy * va * dsb + fxy * sa * dsb;
            }
        }
        Sample { value, d_x: d_x / place.hx, d_y: d_y / place.hy }
    }

    pub fn sample(&self, x: f64, y: f64) -> Option<Sample> {
        self.place(x, y).map(|place| self.at(&place))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    // Uneven axes, as the device tables have them
    fn axes() -> (Vec<f64>, Vec<f64>) {
        (vec![-1.0, -0.5, -0.1, 0.0, 0.05, 0.3, 1.0], vec![-0.2, -0.05, -0.01, 0.0, 0.002, 0.01, 0.2, 0.5])
    }

    fn grid(x: &[f64], y: &[f64], f: impl Fn(f64, f64) -> f64) -> Vec<f64> {
        x.iter().flat_map(|&a| y.iter().map(move |&b| (a, b))).map(|(a, b)| f(a, b)).collect()
    }

    // biquadratic, so three-point slopes are exact and the patch reproduces it
    fn quadratic(x: f64, y: f64) -> (f64, f64, f64) {
        let value = 1.0 + 2.0 * x - 3.0 * y + 5.0 * x * y + 0.7 * x * x - 1.3 * y * y + 0.9 * x * x * y * y;
        let d_x = 2.0 + 5.0 * y + 1.4 * x + 1.8 * x * y * y;
        let d_y = -3.0 + 5.0 * x - 2.6 * y + 1.8 * x * x * y;
        (value, d_x, d_y)
    }

    #[test]
    fn corners_all_differ_and_are_reproduced() {
        let (x, y) = axes();
        let surface = Bicubic::new(x.clone(), y.clone(), grid(&x, &y, |a, b| quadratic(a, b).0)).unwrap();
        let corners = [(x[0], y[0]), (x[0], y[7]), (x[6], y[0]), (x[6], y[7])];
        let values: Vec<f64> = corners.iter().map(|&(a, b)| surface.sample(a, b).unwrap().value).collect();
        for i in 0..4 {
            for j in i + 1..4 {
                assert!((values[i] - values[j]).abs() > 0.1, "corners {i} and {j} agree: {values:?}");
            }
            assert!((values[i] - quadratic(corners[i].0, corners[i].1).0).abs() < 1e-12);
        }
    }

    #[test]
    fn off_grid_in_both_axes_and_in_the_last_intervals() {
        let (x, y) = axes();
        let surface = Bicubic::new(x.clone(), y.clone(), grid(&x, &y, |a, b| quadratic(a, b).0)).unwrap();
        // inner cell off both axes, last interval of x, last interval of y, and both last
        for (a, b) in [(-0.37, 0.004), (0.81, -0.031), (-0.73, 0.43), (0.93, 0.27)] {
            let got = surface.sample(a, b).unwrap();
            let (value, d_x, d_y) = quadratic(a, b);
            assert!((got.value - value).abs() < 1e-12, "value at {a} {b}: {} against {value}", got.value);
            assert!((got.d_x - d_x).abs() < 1e-10, "d/dx at {a} {b}: {} against {d_x}", got.d_x);
            assert!((got.d_y - d_y).abs() < 1e-10, "d/dy at {a} {b}: {} against {d_y}", got.d_y);
        }
    }

    #[test]
    fn a_wrong_slope_formula_would_show() {
        // exp is no polynomial: the patch is close, not exact, and its
        // partial derivatives match a central difference of the patch itself
        let (x, y) = (
            (0..=40).map(|k| -1.0 + 0.05 * k as f64).collect::<Vec<_>>(),
            (0..=30).map(|k| -0.3 + 0.02 * k as f64).collect::<Vec<_>>(),
        );
        let f = |a: f64, b: f64| (2.0 * a).exp() * (1.0 + b - b * b);
        let surface = Bicubic::new(x.clone(), y.clone(), grid(&x, &y, f)).unwrap();
        for (a, b) in [(0.123, 0.017), (0.987, 0.29)] {
            let got = surface.sample(a, b).unwrap();
            assert!((got.value / f(a, b) - 1.0).abs() < 1e-4, "{} against {}", got.value, f(a, b));
            let h = 1e-6;
            let dx = (surface.sample(a + h, b).unwrap().value - surface.sample(a - h, b).unwrap().value) / (2.0 * h);
            let dy = (surface.sample(a, b + h).unwrap().value - surface.sample(a, b - h).unwrap().value) / (2.0 * h);
            assert!((got.d_x - dx).abs() < 1e-6 * dx.abs().max(1.0), "{} against {dx}", got.d_x);
            assert!((got.d_y - dy).abs() < 1e-6 * dy.abs().max(1.0), "{} against {dy}", got.d_y);
        }
    }

    #[test]
    fn continuous_across_a_node() {
        let (x, y) = axes();
        let surface = Bicubic::new(x.clone(), y.clone(), grid(&x, &y, |a, b| (a * 3.0).sin() + (b * 7.0).cos() * a)).unwrap();
        let below = surface.sample(0.05 - 1e-12, 0.1).unwrap();
        let above = surface.sample(0.05 + 1e-12, 0.1).unwrap();
        assert!((below.value - above.value).abs() < 1e-9);
        assert!((below.d_x - above.d_x).abs() < 1e-6);
        assert!((below.d_y - above.d_y).abs() < 1e-6);
    }

    #[test]
    fn outside_the_grid_is_none() {
        let (x, y) = axes();
        let surface = Bicubic::new(x.clone(), y.clone(), grid(&x, &y, |a, b| a + b)).unwrap();
        assert!(surface.sample(1.0, 0.5).is_some());
        assert!(surface.sample(-1.0, -0.2).is_some());
        assert!(surface.sample(1.0 + 1e-9, 0.0).is_none());
        assert!(surface.sample(0.0, -0.2 - 1e-9).is_none());
        assert!(surface.sample(f64::NAN, 0.0).is_none());
    }

    #[test]
    fn bad_grids_fail() {
        assert!(Bicubic::new(vec![0.0, 1.0], vec![0.0, 1.0, 2.0], vec![0.0; 6]).is_err());
        assert!(Bicubic::new(vec![0.0, 1.0, 1.0], vec![0.0, 1.0, 2.0], vec![0.0; 9]).is_err());
        assert!(Bicubic::new(vec![0.0, 1.0, 2.0], vec![0.0, 1.0, 2.0], vec![0.0; 8]).is_err());
        let mut values = vec![0.0; 9];
        values[4] = f64::NAN;
        assert!(Bicubic::new(vec![0.0, 1.0, 2.0], vec![0.0, 1.0, 2.0], values).is_err());
    }
}
