//! Measures on sampled waveforms, linear between samples. A figure that a
//! waveform does not give is an error, never a default value.

/// Times at which `values` passes `level` within [start, end], each with its
/// direction (true for rising).
pub fn crossings(time: &[f64], values: &[f64], level: f64, start: f64, end: f64) -> Vec<(f64, bool)> {
    let mut found = Vec::new();
    for index in 1..time.len() {
        let (t0, t1) = (time[index - 1], time[index]);
        if t1 < start || t0 > end {
            continue;
        }
        let (v0, v1) = (values[index - 1] - level, values[index] - level);
        let rising = v0 < 0.0 && v1 >= 0.0;
        let falling = v0 > 0.0 && v1 <= 0.0;
        if !(rising || falling) {
            continue;
        }
        let at = t0 + (t1 - t0) * v0 / (v0 - v1);
        if at >= start && at <= end {
            found.push((at, rising));
        }
    }
    found
}

fn edge_name(rising: bool) -> &'static str {
    if rising {
        "rise"
    } else {
        "fall"
    }
}

/// The one crossing of `fraction` of `vdd` within the window, in the given
/// direction. None, more than one, or one in the other direction is an error.
pub fn single_crossing(time: &[f64], values: &[f64], vdd: f64, fraction: f64, rising: bool, start: f64, end: f64) -> Result<f64, String> {
    let found = crossings(time, values, fraction * vdd, start, end);
    let percent = fraction * 100.0;
    match found.as_slice() {
        [] => Err(format!("no {} through {percent:.0} % between {:.4} and {:.4} ns", edge_name(rising), start * 1e9, end * 1e9)),
        [(at, direction)] if *direction == rising => Ok(*at),
        [(at, _)] => Err(format!("a {} through {percent:.0} % at {:.4} ns, expected a {}", edge_name(!rising), at * 1e9, edge_name(rising))),
        many => Err(format!(
            "{} crossings of {percent:.0} % between {:.4} and {:.4} ns, expected one {}",
            many.len(),
            start * 1e9,
            end * 1e9,
            edge_name(rising)
        )),
    }
}

/// An output edge: its 50 % time and its 20 % to 80 % transition.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Edge {
    pub at: f64,
    pub slew: f64,
}

pub fn output_edge(time: &[f64], values: &[f64], vdd: f64, rising: bool, start: f64, end: f64) -> Result<Edge, String> {
    let at = single_crossing(time, values, vdd, 0.5, rising, start, end)?;
    let (early, late) = if rising { (0.2, 0.8) } else { (0.8, 0.2) };
    let first = crossings(time, values, early * vdd, start, at)
        .into_iter()
        .filter(|(_, direction)| *direction == rising)
        .next_back()
        .ok_or(format!("no {} through {:.0} % before its 50 % point", edge_name(rising), early * 100.0))?;
    let second = crossings(time, values, late * vdd, at, end)
        .into_iter()
        .find(|(_, direction)| *direction == rising)
        .ok_or(format!("no {} through {:.0} % after its 50 % point by {:.4} ns", edge_name(rising), late * 100.0, end * 1e9))?;
    Ok(Edge { at, slew: second.0 - first.0 })
}

/// Trapezoidal integral over [start, end], the ends interpolated.
pub fn integral(time: &[f64], values: &[f64], start: f64, end: f64) -> Result<f64, String> {
    if time.is_empty() || start < time[0] || end > time[time.len() - 1] || end <= start {
        return Err(format!("window {:.4} to {:.4} ns lies outside the waveform", start * 1e9, end * 1e9));
    }
    let at = |t: f64| -> f64 {
        let index = time.partition_point(|&sample| sample < t).clamp(1, time.len() - 1);
        let (t0, t1) = (time[index - 1], time[index]);
        if t1 == t0 {
            values[index]
        } else {
            values[index - 1] + (values[index] - values[index - 1]) * (t - t0) / (t1 - t0)
        }
    };
    let mut points = vec![(start, at(start))];
    for (index, &sample) in time.iter().enumerate() {
        if sample > start && sample < end {
            points.push((sample, values[index]));
        }
    }
    points.push((end, at(end)));
    Ok(points.windows(2).map(|pair| (pair[1].0 - pair[0].0) * (pair[0].1 + pair[1].1) / 2.0).sum())
}

pub fn mean(time: &[f64], values: &[f64], start: f64, end: f64) -> Result<f64, String> {
    Ok(integral(time, values, start, end)? / (end - start))
}

/// Value at `at`, linear between samples and held past either end.
pub fn value_at(time: &[f64], values: &[f64], at: f64) -> f64 {
    let index = time.partition_point(|&sample| sample < at);
    if index == 0 {
        return values[0];
    }
    if index == time.len() {
        return values[time.len() - 1];
    }
    let (t0, t1) = (time[index - 1], time[index]);
    values[index - 1] + (values[index] - values[index - 1]) * (at - t0) / (t1 - t0)
}

/// Greatest sample within [start, end].
pub fn peak(time: &[f64], values: &[f64], start: f64, end: f64) -> f64 {
    time.iter().zip(values).filter(|(&t, _)| t >= start && t <= end).map(|(_, &value)| value).fold(f64::NEG_INFINITY, f64::max)
}

/// Value at `at`, which must lie within 10 % of the rail `high` or low.
pub fn settled(time: &[f64], values: &[f64], vdd: f64, high: bool, at: f64) -> Result<(), String> {
    let value = value_at(time, values, at);
    let rail = if high { vdd } else { 0.0 };
    if (value - rail).abs() > 0.1 * vdd {
        return Err(format!("{value:.3} V at {:.4} ns, expected within 10 % of {rail:.2} V", at * 1e9));
    }
    Ok(())
}

/// Internal energy of one event in joules: the charge drawn from the supply
/// times VDD, less the leakage energy over the window and the charge that the
/// load took from the supply as the output rose by `swing` volts.
pub fn internal_energy(supply_charge: f64, vdd: f64, leakage_j: f64, load_f: f64, swing: f64) -> f64 {
    supply_charge * vdd - leakage_j - load_f * vdd * swing.max(0.0)
}

#[cfg(test)]
mod tests {
    use super::*;

    const VDD: f64 = 1.8;

    /// A linear ramp from 0 to VDD between t0 and t1 on a 1 ps grid up to 2 ns.
    fn ramp(t0: f64, t1: f64, rising: bool) -> (Vec<f64>, Vec<f64>) {
        let time: Vec<f64> = (0..=2000).map(|step| step as f64 * 1e-12).collect();
        let values = time
            .iter()
            .map(|&t| {
                let share = ((t - t0) / (t1 - t0)).clamp(0.0, 1.0);
                VDD * if rising { share } else { 1.0 - share }
            })
            .collect();
        (time, values)
    }

    #[test]
    fn ramp_gives_hand_values() {
        // 0 to 1.8 V from 400 ps to 1000 ps: 50 % at 700 ps, 20 % at 520 ps, 80 % at 880 ps
        let (time, values) = ramp(400e-12, 1000e-12, true);
        let edge = output_edge(&time, &values, VDD, true, 0.0, 2e-9).unwrap();
        assert!((edge.at - 700e-12).abs() < 1e-15, "{edge:?}");
        assert!((edge.slew - 360e-12).abs() < 1e-15, "{edge:?}");
    }

    #[test]
    fn fall_measured_as_fall_and_rise_refused() {
        let (time, values) = ramp(400e-12, 1000e-12, false);
        let edge = output_edge(&time, &values, VDD, false, 0.0, 2e-9).unwrap();
        assert!((edge.at - 700e-12).abs() < 1e-15);
        assert!((edge.slew - 360e-12).abs() < 1e-15);
        let error = output_edge(&time, &values, VDD, true, 0.0, 2e-9).unwrap_err();
        assert!(error.contains("a fall") && error.contains("expected a rise"), "{error}");
    }

    #[test]
    fn never_crossing_fails() {
        let time = vec![0.0, 1e-9, 2e-9];
        let values = vec![0.0, 0.85, 0.4];
        let error = output_edge(&time, &values, VDD, true, 0.0, 2e-9).unwrap_err();
        assert!(error.starts_with("no rise through 50 %"), "{error}");
    }

    #[test]
    fn crossing_twice_fails() {
        let time = vec![0.0, 1e-9, 2e-9, 3e-9];
        let values = vec![0.0, 1.8, 0.0, 1.8];
        let error = output_edge(&time, &values, VDD, true, 0.0, 3e-9).unwrap_err();
        assert!(error.starts_with("3 crossings of 50 %"), "{error}");
    }

    #[test]
    fn delay_just_past_the_window_fails() {
        let (time, values) = ramp(400e-12, 1000e-12, true);
        assert!(output_edge(&time, &values, VDD, true, 0.0, 699e-12).is_err());
        // the 80 % point lies at 880 ps, so a window that ends just before it fails too
        assert!(output_edge(&time, &values, VDD, true, 0.0, 879e-12).is_err());
        assert!(output_edge(&time, &values, VDD, true, 0.0, 881e-12).is_ok());
    }

    #[test]
    fn integral_of_a_ramp_is_its_area() {
        let (time, values) = ramp(400e-12, 1000e-12, true);
        // 0.5 * 600 ps * 1.8 V + 1000 ps * 1.8 V
        let area = integral(&time, &values, 0.0, 2e-9).unwrap();
        assert!((area - (0.5 * 600e-12 * VDD + 1000e-12 * VDD)).abs() < 1e-18, "{area}");
        let part = integral(&time, &values, 1000.5e-12, 1500.5e-12).unwrap();
        assert!((part - 500e-12 * VDD).abs() < 1e-18);
        assert!(integral(&time, &values, 0.0, 3e-9).is_err());
        assert!(integral(&time, &values, 1e-9, 1e-9).is_err());
    }

    #[test]
    fn energy_takes_the_load_only_on_a_rise() {
        // 20 fC from 1.8 V is 36 fJ; 10 fF charged by 1.8 V from 1.8 V is 32.4 fJ; 2e-18 J of leakage
        let rise = internal_energy(20e-15, VDD, 2e-18, 10e-15, VDD);
        let fall = internal_energy(20e-15, VDD, 2e-18, 10e-15, -VDD);
        assert!((rise - (36e-15 - 2e-18 - 32.4e-15)).abs() < 1e-21);
        assert!((fall - (36e-15 - 2e-18)).abs() < 1e-21);
        // an output 5 % short of the rail has taken 5 % less from the supply
        let short = internal_energy(20e-15, VDD, 0.0, 10e-15, 0.95 * VDD);
        assert!((short - (36e-15 - 0.95 * 32.4e-15)).abs() < 1e-21);
    }

    #[test]
    fn value_and_peak_between_samples() {
        let time = vec![0.0, 1e-9, 2e-9];
        let values = vec![0.0, 1.0, 0.5];
        assert!((value_at(&time, &values, 0.5e-9) - 0.5).abs() < 1e-12);
        assert_eq!(value_at(&time, &values, 3e-9), 0.5);
        assert_eq!(value_at(&time, &values, -1e-9), 0.0);
        assert_eq!(peak(&time, &values, 0.0, 2e-9), 1.0);
        assert_eq!(peak(&time, &values, 1.5e-9, 2e-9), 0.5);
    }

    #[test]
    fn settled_limits() {
        let time = vec![0.0, 1e-9];
        assert!(settled(&time, &[1.63, 1.63], VDD, true, 1e-9).is_ok());
        assert!(settled(&time, &[1.61, 1.61], VDD, true, 1e-9).is_err());
        assert!(settled(&time, &[0.17, 0.17], VDD, false, 1e-9).is_ok());
        assert!(settled(&time, &[0.19, 0.19], VDD, false, 1e-9).is_err());
    }
}
