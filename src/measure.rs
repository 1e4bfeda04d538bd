//! Delay and slew of sampled waveforms, as our characterisation measures them.

/// Columns of one `wrdata` file written with `wr_singlescale` and `wr_vecnames`: a header of
/// vector names, then one row of numbers for each time point.
#[derive(Clone, Debug, PartialEq)]
pub struct Wave {
    pub names: Vec<String>,
    pub columns: Vec<Vec<f64>>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    fn word(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }
}

/// Thresholds in percent of the swing, as a Liberty header states them.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Thresholds {
    pub input: f64,
    pub output: f64,
    pub slew_lower: f64,
    pub slew_upper: f64,
}

/// The kit's sky130_fd_sc_hd thresholds: delays at 50%, slews from 20% to 80%, no derating.
pub const KIT: Thresholds = Thresholds { input: 50.0, output: 50.0, slew_lower: 20.0, slew_upper: 80.0 };

impl Wave {
    /// Reads the file's text, which must name exactly `expected` in its header, time first.
    pub fn parse(text: &str, expected: &[&str]) -> Result<Wave, String> {
        let mut lines = text.lines().filter(|line| !line.trim().is_empty());
        let header: Vec<String> = match lines.next() {
            Some(line) => line.split_whitespace().map(str::to_string).collect(),
            None => return Err("the waveform file is empty".to_string()),
        };
        if header != expected {
            return Err(format!("the waveform's header is \"{}\", not \"{}\"", header.join(" "), expected.join(" ")));
        }

        let mut columns = vec![Vec::new(); header.len()];
        for (number, line) in lines.enumerate() {
            let row: Result<Vec<f64>, _> = line.split_whitespace().map(str::parse::<f64>).collect();
            let row = row.map_err(|_| format!("row {} of the waveform holds no numbers: \"{}\"", number + 1, line.trim()))?;
            if row.len() != header.len() {
                return Err(format!("row {} of the waveform has {} values, not {}", number + 1, row.len(), header.len()));
            }
            if let Some(value) = row.iter().find(|value| !value.is_finite()) {
                return Err(format!("row {} of the waveform holds {value}", number + 1));
            }
            if let Some(&last) = columns[0].last() {
                if row[0] < last {
                    return Err(format!("row {} of the waveform goes back in time", number + 1));
                }
            }
            for (column, value) in columns.iter_mut().zip(row) {
                column.push(value);
            }
        }
        if columns[0].len() < 2 {
            return Err("the waveform has fewer than two points".to_string());
        }
        Ok(Wave { names: header, columns })
    }

    pub fn time(&self) -> &[f64] {
        &self.columns[0]
    }

    pub fn column(&self, name: &str) -> Result<&[f64], String> {
        self.names
            .iter()
            .position(|other| other == name)
            .map(|index| self.columns[index].as_slice())
            .ok_or_else(|| format!("the waveform has no vector {name}"))
    }
}

/// First time at or after `after` at which the samples pass `level` in the direction of `edge`,
/// with the waveform taken as straight between samples.
pub fn crossing(time: &[f64], values: &[f64], level: f64, edge: Edge, after: f64) -> Option<f64> {
    for i in 1..time.len().min(values.len()) {
        if time[i] < after {
            continue;
        }
        let (before, now) = (values[i - 1], values[i]);
        let passes = match edge {
            Edge::Rise => before < level && now >= level,
            Edge::Fall => before > level && now <= level,
        };
        if passes {
            let moment = time[i - 1] + (level - before) / (now - before) * (time[i] - time[i - 1]);
            if moment >= after {
                return Some(moment);
            }
        }
    }
    None
}

fn crossing_or_error(wave: &Wave, name: &str, percent: f64, vdd: f64, edge: Edge, after: f64) -> Result<f64, String> {
    let values = wave.column(name)?;
    crossing(wave.time(), values, percent / 100.0 * vdd, edge, after).ok_or_else(|| {
        format!("{name} does not {} through {percent}% of {vdd} V after {after:e} s", edge.word())
    })
}

/// Time from the input's threshold crossing to the output's, in seconds. The output crossing is
/// the first one after the input's, in the direction given.
pub fn delay(wave: &Wave, input: (&str, Edge), output: (&str, Edge), vdd: f64, thresholds: &Thresholds) -> Result<f64, String> {
    let start = crossing_or_error(wave, input.0, thresholds.input, vdd, input.1, wave.time()[0])?;
    let end = crossing_or_error(wave, output.0, thresholds.output, vdd, output.1, start)?;
    Ok(end - start)
}

/// Transition time of the first edge after `after`, between the slew thresholds, in seconds.
pub fn slew(wave: &Wave, name: &str, edge: Edge, after: f64, vdd: f64, thresholds: &Thresholds) -> Result<f64, String> {
    let (first, second) = match edge {
        Edge::Rise => (thresholds.slew_lower, thresholds.slew_upper),
        Edge::Fall => (thresholds.slew_upper, thresholds.slew_lower),
    };
    let start = crossing_or_error(wave, name, first, vdd, edge, after)?;
    let end = crossing_or_error(wave, name, second, vdd, edge, start)?;
    Ok(end - start)
}

#[cfg(test)]
mod tests {
    use super::*;

    const VDD: f64 = 1.8;

    /// An ideal step at 1 ns, its response through an ideal RC and a linear ramp from 1 ns,
    /// sampled every `step` seconds up to `stop`, or all three upside down.
    fn rc_and_ramp(rc: f64, ramp: f64, step: f64, stop: f64, falling: bool) -> Wave {
        let start = 1e-9;
        let mut columns = vec![Vec::new(), Vec::new(), Vec::new(), Vec::new()];
        let samples = (stop / step).round() as usize;
        for k in 0..=samples {
            let t = k as f64 * step;
            let after = (t - start).max(0.0);
            let values = [
                if t < start { 0.0 } else { VDD },
                if t < start { 0.0 } else { VDD * (1.0 - (-after / rc).exp()) },
                (VDD * after / ramp).min(VDD),
            ];
            columns[0].push(t);
            for (column, value) in columns[1..].iter_mut().zip(values) {
                column.push(if falling { VDD - value } else { value });
            }
        }
        Wave { names: vec!["time".into(), "v(in)".into(), "v(rc)".into(), "v(ramp)".into()], columns }
    }

    #[test]
    fn rc_delay_is_ln2_rc_and_ramp_slew_is_sixty_percent() {
        let rc = 100e-12;
        let ramp = 500e-12;
        for falling in [false, true] {
            let wave = rc_and_ramp(rc, ramp, 0.1e-12, 3e-9, falling);
            let (edge, input_edge) = if falling { (Edge::Fall, Edge::Fall) } else { (Edge::Rise, Edge::Rise) };

            // an ideal step, so the delay is that of the RC alone
            let measured = delay(&wave, ("v(in)", input_edge), ("v(rc)", edge), VDD, &KIT).unwrap();
            let hand = std::f64::consts::LN_2 * rc;
            assert!((measured - hand).abs() < 0.002 * hand, "{measured:e} against {hand:e}");

            // 20% to 80% of a linear ramp
            let measured = slew(&wave, "v(ramp)", edge, 0.0, VDD, &KIT).unwrap();
            let hand = 0.6 * ramp;
            assert!((measured - hand).abs() < 1e-15, "{measured:e} against {hand:e}");

            // the RC's 20% to 80% is ln 4 RC
            let measured = slew(&wave, "v(rc)", edge, 0.0, VDD, &KIT).unwrap();
            let hand = (4.0f64).ln() * rc;
            assert!((measured - hand).abs() < 0.002 * hand, "{measured:e} against {hand:e}");
        }
    }

    #[test]
    fn an_edge_of_the_wrong_sense_is_no_edge() {
        let wave = rc_and_ramp(100e-12, 500e-12, 1e-12, 3e-9, false);
        let error = delay(&wave, ("v(in)", Edge::Rise), ("v(rc)", Edge::Fall), VDD, &KIT).unwrap_err();
        assert!(error.contains("v(rc) does not fall through 50%"), "{error}");
        let error = slew(&wave, "v(ramp)", Edge::Fall, 0.0, VDD, &KIT).unwrap_err();
        assert!(error.contains("v(ramp) does not fall through 80%"), "{error}");
    }

    #[test]
    fn an_output_that_stops_short_of_a_threshold_fails() {
        // rises to 79% of VDD and stays there
        let text = "time v(in) v(out)\n0 0 0\n1e-9 1.8 0\n2e-9 1.8 1.0\n3e-9 1.8 1.422\n4e-9 1.8 1.422\n";
        let wave = Wave::parse(text, &["time", "v(in)", "v(out)"]).unwrap();
        assert!(delay(&wave, ("v(in)", Edge::Rise), ("v(out)", Edge::Rise), VDD, &KIT).is_ok());
        let error = slew(&wave, "v(out)", Edge::Rise, 0.0, VDD, &KIT).unwrap_err();
        assert!(error.contains("does not rise through 80%"), "{error}");

        // just past it, the slew is measured
        let text = text.replace("1.422", "1.4445");
        let wave = Wave::parse(&text, &["time", "v(in)", "v(out)"]).unwrap();
        assert!(slew(&wave, "v(out)", Edge::Rise, 0.0, VDD, &KIT).is_ok());
    }

    #[test]
    fn the_first_output_edge_after_the_input_is_taken() {
        // an early glitch of the output before the input moves is not the delay
        let text = "time v(in) v(out)\n0 0 0\n1e-9 0 1.8\n2e-9 0 0\n3e-9 1.8 0\n4e-9 1.8 1.8\n";
        let wave = Wave::parse(text, &["time", "v(in)", "v(out)"]).unwrap();
        let measured = delay(&wave, ("v(in)", Edge::Rise), ("v(out)", Edge::Rise), VDD, &KIT).unwrap();
        assert!((measured - 1e-9).abs() < 1e-18, "{measured:e}");
    }

    #[test]
    fn missing_and_garbled_waveforms_fail() {
        let names = ["time", "v(in)", "v(out)"];
        let cases = [
            ("", "the waveform file is empty"),
            ("time v(in)\n0 0\n1 1\n", "the waveform's header is \"time v(in)\", not \"time v(in) v(out)\""),
            ("time v(in) v(out)\n0 0 0\n", "the waveform has fewer than two points"),
            ("time v(in) v(out)\n0 0 0\n1e-9 0\n", "row 2 of the waveform has 2 values, not 3"),
            ("time v(in) v(out)\n0 0 0\n1e-9 0 nan\n", "row 2 of the waveform holds NaN"),
            ("time v(in) v(out)\n0 0 0\n1e-9 x 0\n", "row 2 of the waveform holds no numbers: \"1e-9 x 0\""),
            ("time v(in) v(out)\n1e-9 0 0\n0 0 0\n", "row 2 of the waveform goes back in time"),
        ];
        for (text, expected) in cases {
            assert_eq!(Wave::parse(text, &names).unwrap_err(), expected, "{text:?}");
        }
        let wave = Wave::parse("time v(in) v(out)\n0 0 0\n1e-9 1.8 1.8\n", &names).unwrap();
        assert_eq!(wave.column("v(q)").unwrap_err(), "the waveform has no vector v(q)");
    }
}
