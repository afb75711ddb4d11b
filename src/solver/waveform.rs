// ============================================================================
// waveform.rs : DC and piecewise-linear source values
// ============================================================================

use anyhow::{bail, Result};

#[derive(Clone, Debug, PartialEq)]
pub enum Waveform {
    Dc(f64),
    // corners (time in s, value in V); before the first corner the first value
    // holds, after the last the last
    Pwl(Vec<(f64, f64)>),
}

impl Waveform {
    pub fn pwl(corners: Vec<(f64, f64)>) -> Result<Waveform> {
        if corners.is_empty() {
            bail!("PWL waveform has no corners");
        }
        for (k, &(time, value)) in corners.iter().enumerate() {
            if !time.is_finite() || !value.is_finite() {
                bail!("PWL corner {k} ({time}, {value}) is not finite");
            }
            if k > 0 && time <= corners[k - 1].0 {
                bail!("PWL corner {k} at {time} s does not follow {} s", corners[k - 1].0);
            }
        }
        if corners[0].0 < 0.0 {
            bail!("PWL starts at {} s, before zero", corners[0].0);
        }
        Ok(Waveform::Pwl(corners))
    }

    // PWL from the text between the parentheses of a SPICE card: time value pairs
    pub fn parse_pwl(text: &str) -> Result<Waveform> {
        let mut numbers = Vec::new();
        for token in text.split(|c: char| c.is_ascii_whitespace() || c == ',').filter(|t| !t.is_empty()) {
            match crate::netlist::parse_value(token) {
                Some(value) => numbers.push(value),
                None => bail!("PWL value `{token}` is not a number"),
            }
        }
        if numbers.len() % 2 != 0 {
            bail!("PWL has {} numbers, not time value pairs", numbers.len());
        }
        Waveform::pwl(numbers.chunks(2).map(|pair| (pair[0], pair[1])).collect())
    }

    pub fn value(&self, time: f64) -> f64 {
        match self {
            Waveform::Dc(value) => *value,
            Waveform::Pwl(corners) => {
                let after = corners.partition_point(|&(t, _)| t <= time);
                if after == 0 {
                    return corners[0].1;
                }
                if after == corners.len() {
                    return corners[corners.len() - 1].1;
                }
                let (t0, v0) = corners[after - 1];
                let (t1, v1) = corners[after];
                v0 + (v1 - v0) * (time - t0) / (t1 - t0)
            }
        }
    }

    // Whether the two give the same value, computed the same way, at every
    // time from zero to `until`
    pub fn same_until(&self, other: &Waveform, until: f64) -> bool {
        match (self, other) {
            (Waveform::Dc(a), Waveform::Dc(b)) => a == b,
            (Waveform::Pwl(a), Waveform::Pwl(b)) => {
                let (reached_a, reached_b) = (a.partition_point(|&(t, _)| t <= until), b.partition_point(|&(t, _)| t <= until));
                if a[..reached_a] != b[..reached_b] {
                    return false;
                }
                if reached_a == 0 {
                    return a[0].1 == b[0].1;
                }

                // the segment across `until`: a flat one holds its value
                // exactly, a sloped one needs the same far corner
                let last = a[reached_a - 1].1;
                let flat = |corners: &[(f64, f64)], reached: usize| corners.get(reached).map_or(true, |&(_, value)| value == last);
                a.get(reached_a) == b.get(reached_b) || (flat(a, reached_a) && flat(b, reached_b))
            }
            _ => false,
        }
    }

    pub fn corners(&self) -> Vec<f64> {
        match self {
            Waveform::Dc(_) => Vec::new(),
            Waveform::Pwl(corners) => corners.iter().map(|&(t, _)| t).collect(),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn same_until_a_time() {
        let base = Waveform::pwl(vec![(0.0, 0.0), (1e-10, 0.0), (2e-10, 0.7), (5e-10, 0.7), (6e-10, 0.0)]).unwrap();
        let later = Waveform::pwl(vec![(0.0, 0.0), (1e-10, 0.0), (2e-10, 0.7), (5.5e-10, 0.7), (6.5e-10, 0.0)]).unwrap();
        assert!(base.same_until(&later, 4e-10) && later.same_until(&base, 4e-10));
        assert!(!base.same_until(&later, 5.2e-10) && !later.same_until(&base, 5.2e-10));

        // a sloped segment across the time needs the same far corner
        let steeper = Waveform::pwl(vec![(0.0, 0.0), (1e-10, 0.0), (1.9e-10, 0.7), (5e-10, 0.7)]).unwrap();
        assert!(!base.same_until(&steeper, 1.5e-10) && base.same_until(&steeper, 0.9e-10));

        // before the first corner the first value holds
        let held = Waveform::pwl(vec![(3e-10, 0.0), (4e-10, 0.7)]).unwrap();
        let other = Waveform::pwl(vec![(3.5e-10, 0.0), (4e-10, 0.7)]).unwrap();
        assert!(held.same_until(&other, 2e-10) && !held.same_until(&other, 3.2e-10));
        assert!(!held.same_until(&Waveform::pwl(vec![(3e-10, 0.1)]).unwrap(), 2e-10));
        assert!(Waveform::Dc(0.7).same_until(&Waveform::Dc(0.7), 1.0) && !Waveform::Dc(0.7).same_until(&Waveform::Dc(0.6), 0.0));
        assert!(!Waveform::Dc(0.0).same_until(&base, 1e-11));
    }

    #[test]
    fn values_between_and_beyond_corners() {
        let wave = Waveform::parse_pwl("0 0 100p 0.7 200p 0.7 225p 0").unwrap();
        assert_eq!(wave.value(0.0), 0.0);
        assert!((wave.value(50e-12) - 0.35).abs() < 1e-12);
        assert_eq!(wave.value(150e-12), 0.7);
        assert!((wave.value(212.5e-12) - 0.35).abs() < 1e-12);
        assert_eq!(wave.value(1e-9), 0.0);
        assert_eq!(wave.corners().len(), 4);
        assert_eq!(Waveform::Dc(0.7).value(1.0), 0.7);
    }

    #[test]
    fn garbled_waveforms_fail() {
        assert!(Waveform::parse_pwl("0 0 100p").unwrap_err().to_string().contains("pairs"));
        assert!(Waveform::parse_pwl("0 0 100p 0.7 50p 0").unwrap_err().to_string().contains("does not follow"));
        assert!(Waveform::parse_pwl("0 0 100p 0.7 100p 0").is_err());
        assert!(Waveform::parse_pwl("0 0 100q 0.7").unwrap_err().to_string().contains("100q"));
        assert!(Waveform::parse_pwl("0 0 100p NaN").is_err());
        assert!(Waveform::parse_pwl("").is_err());
        assert!(Waveform::parse_pwl("-1p 0 1p 1").is_err());
    }
}
