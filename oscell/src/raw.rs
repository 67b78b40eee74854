// ngspice binary raw files and the measurements taken on them.

use std::path::Path;

#[derive(Clone, Debug)]
pub struct Waves {
    pub file: String,
    pub names: Vec<String>,
    pub columns: Vec<Vec<f64>>,
}

/// Reads one real plot; more than `max_points` points is an error, so that a runaway run is never measured.
pub fn read(path: &Path, max_points: usize) -> Result<Waves, String> {
    let bytes = std::fs::read(path).map_err(|error| format!("{}: {error}", path.display()))?;
    parse(&bytes, &path.display().to_string(), max_points)
}

pub fn parse(bytes: &[u8], file: &str, max_points: usize) -> Result<Waves, String> {
    let marker = b"Binary:\n";
    let header_end = bytes.windows(marker.len()).position(|window| window == marker).ok_or_else(|| format!("{file}: no 'Binary:' section"))?;
    let header = std::str::from_utf8(&bytes[..header_end]).map_err(|_| format!("{file}: header is not text"))?;
    let body = &bytes[header_end + marker.len()..];

    let field = |key: &str| header.lines().find_map(|line| line.strip_prefix(key)).map(str::trim);
    if field("Flags:") != Some("real") {
        return Err(format!("{file}: only real plots are read (Flags: {:?})", field("Flags:")));
    }
    let count = |key: &str| -> Result<usize, String> {
        field(key).and_then(|value| value.parse().ok()).ok_or_else(|| format!("{file}: bad or missing '{key}'"))
    };
    let variables = count("No. Variables:")?;
    let points = count("No. Points:")?;
    if points > max_points {
        return Err(format!("{file}: {points} points, over the limit of {max_points}"));
    }

    let mut names = Vec::new();
    let mut lines = header.lines().skip_while(|line| !line.starts_with("Variables:")).skip(1);
    for index in 0..variables {
        let line = lines.next().ok_or_else(|| format!("{file}: variable {index} missing"))?;
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() < 3 || words[0] != index.to_string() {
            return Err(format!("{file}: garbled variable line '{line}'"));
        }
        names.push(words[1].to_ascii_lowercase());
    }
    if body.len() != points * variables * 8 {
        return Err(format!("{file}: {} data bytes for {points} points of {variables} variables", body.len()));
    }

    let mut columns = vec![Vec::with_capacity(points); variables];
    for (index, chunk) in body.chunks_exact(8).enumerate() {
        let value = f64::from_le_bytes(chunk.try_into().unwrap());
        if !value.is_finite() {
            return Err(format!("{file}: {} is not finite at point {}", names[index % variables], index / variables));
        }
        columns[index % variables].push(value);
    }
    Ok(Waves { file: file.to_string(), names, columns })
}

impl Waves {
    pub fn column(&self, name: &str) -> Result<&[f64], String> {
        let wanted = name.to_ascii_lowercase();
        self.names.iter().position(|found| *found == wanted).map(|index| self.columns[index].as_slice()).ok_or_else(|| format!("{}: no vector {name}", self.file))
    }

    pub fn time(&self) -> Result<&[f64], String> {
        self.column("time")
    }

    pub fn points(&self) -> usize {
        self.columns.first().map_or(0, Vec::len)
    }
}

/// Last time in [from, to] at which the signal crosses `level` in the given direction.
pub fn crossing(time: &[f64], values: &[f64], level: f64, rising: bool, from: f64, to: f64) -> Option<f64> {
    let mut found = None;
    for index in 1..time.len() {
        let (t0, t1, v0, v1) = (time[index - 1], time[index], values[index - 1], values[index]);
        if t1 < from || t0 > to {
            continue;
        }
        let crosses = if rising { v0 < level && v1 >= level } else { v0 > level && v1 <= level };
        if crosses {
            let at = t0 + (level - v0) * (t1 - t0) / (v1 - v0);
            if at >= from && at <= to {
                found = Some(at);
            }
        }
    }
    found
}

/// Value at a time, linear between points.
pub fn value_at(time: &[f64], values: &[f64], at: f64) -> f64 {
    match time.iter().position(|&t| t >= at) {
        Some(0) => values[0],
        Some(index) => {
            let (t0, t1) = (time[index - 1], time[index]);
            values[index - 1] + (values[index] - values[index - 1]) * (at - t0) / (t1 - t0)
        }
        None => *values.last().unwrap_or(&f64::NAN),
    }
}

/// Trapezoidal integral over [from, to].
pub fn integral(time: &[f64], values: &[f64], from: f64, to: f64) -> f64 {
    let mut sum = 0.0;
    for index in 1..time.len() {
        let t0 = time[index - 1].max(from);
        let t1 = time[index].min(to);
        if t1 <= t0 {
            continue;
        }
        let v0 = value_at(&time[index - 1..=index], &values[index - 1..=index], t0);
        let v1 = value_at(&time[index - 1..=index], &values[index - 1..=index], t1);
        sum += 0.5 * (v0 + v1) * (t1 - t0);
    }
    sum
}

#[cfg(test)]
pub fn write_raw(names: &[&str], rows: &[Vec<f64>]) -> Vec<u8> {
    let mut text = format!("Title: test\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: {}\nNo. Points: {}\nVariables:\n", names.len(), rows.len());
    for (index, name) in names.iter().enumerate() {
        text += &format!("\t{index}\t{name}\tvoltage\n");
    }
    text += "Binary:\n";
    let mut bytes = text.into_bytes();
    for row in rows {
        for value in row {
            bytes.extend_from_slice(&value.to_le_bytes());
        }
    }
    bytes
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ramp() -> Vec<u8> {
        let rows: Vec<Vec<f64>> = (0..=10).map(|step| vec![step as f64, (step as f64 / 10.0).min(1.0), 2.0]).collect();
        write_raw(&["time", "v(a)", "i(vvdd)"], &rows)
    }

    #[test]
    fn reads_and_measures() {
        let waves = parse(&ramp(), "ramp.raw", 11).unwrap();
        let (time, a) = (waves.time().unwrap(), waves.column("V(A)").unwrap());
        assert!((crossing(time, a, 0.5, true, 0.0, 10.0).unwrap() - 5.0).abs() < 1e-12);
        assert!((crossing(time, a, 0.25, true, 0.0, 10.0).unwrap() - 2.5).abs() < 1e-12);
        assert!((integral(time, waves.column("i(vvdd)").unwrap(), 1.5, 4.0) - 5.0).abs() < 1e-12);
    }

    #[test]
    fn never_crossing_is_none() {
        let waves = parse(&ramp(), "ramp.raw", 11).unwrap();
        let (time, a) = (waves.time().unwrap(), waves.column("v(a)").unwrap());
        assert!(crossing(time, a, 0.5, false, 0.0, 10.0).is_none());
        assert!(crossing(time, a, 1.5, true, 0.0, 10.0).is_none());
        assert!(crossing(time, a, 0.5, true, 6.0, 10.0).is_none());
    }

    #[test]
    fn point_limit_and_garbled_files_fail() {
        assert!(parse(&ramp(), "ramp.raw", 10).unwrap_err().contains("over the limit of 10"));
        let mut short = ramp();
        short.truncate(short.len() - 4);
        assert!(parse(&short, "short.raw", 100).unwrap_err().contains("data bytes"));
        assert!(parse(b"Title: x\nFlags: real\n", "none.raw", 100).unwrap_err().contains("Binary"));
        let complex = String::from_utf8_lossy(&ramp()).replace("Flags: real", "Flags: complex");
        assert!(parse(complex.as_bytes(), "c.raw", 100).is_err());
        let mut nan = ramp();
        let at = nan.len() - 8;
        nan[at..].copy_from_slice(&f64::NAN.to_le_bytes());
        assert!(parse(&nan, "nan.raw", 100).unwrap_err().contains("not finite"));
        assert!(parse(&ramp(), "ramp.raw", 100).unwrap().column("v(b)").is_err());
    }
}
