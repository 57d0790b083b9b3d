//! ngspice's binary raw file of one real analysis.

use std::collections::HashMap;

/// The vectors of one transient on its own time axis.
#[derive(Debug)]
pub struct Waves {
    pub time: Vec<f64>,
    columns: HashMap<String, Vec<f64>>,
}

impl Waves {
    pub fn new(time: Vec<f64>, columns: Vec<(String, Vec<f64>)>) -> Waves {
        Waves { time, columns: columns.into_iter().map(|(name, values)| (name.to_lowercase(), values)).collect() }
    }

    pub fn get(&self, name: &str) -> Result<&[f64], String> {
        self.columns.get(&name.to_lowercase()).map(|values| values.as_slice()).ok_or(format!("no vector {name}"))
    }
}

pub fn read(bytes: &[u8]) -> Result<Waves, String> {
    const MARK: &[u8] = b"Binary:\n";
    let split = bytes.windows(MARK.len()).position(|window| window == MARK).ok_or("no Binary: section")?;
    let header = std::str::from_utf8(&bytes[..split]).map_err(|_| "header is not text")?;
    let data = &bytes[split + MARK.len()..];

    let mut variables = None;
    let mut points = None;
    let mut names = Vec::new();
    let mut in_list = false;
    for line in header.lines() {
        if in_list {
            let fields: Vec<&str> = line.split_whitespace().collect();
            if fields.len() < 3 {
                return Err(format!("unreadable variable line {line:?}"));
            }
            names.push(fields[1].to_string());
            continue;
        }
        if let Some(value) = line.strip_prefix("Flags:") {
            if value.trim() != "real" {
                return Err(format!("flags {:?}, expected real", value.trim()));
            }
        } else if let Some(value) = line.strip_prefix("No. Variables:") {
            variables = Some(value.trim().parse::<usize>().map_err(|_| format!("unreadable {line:?}"))?);
        } else if let Some(value) = line.strip_prefix("No. Points:") {
            points = Some(value.trim().parse::<usize>().map_err(|_| format!("unreadable {line:?}"))?);
        } else if line.starts_with("Variables:") {
            in_list = true;
        }
    }
    let variables = variables.ok_or("no variable count")?;
    let points = points.ok_or("no point count")?;
    if names.len() != variables {
        return Err(format!("{} variables listed, {variables} counted", names.len()));
    }
    if names.first().map(String::as_str) != Some("time") {
        return Err("the first vector is not time".into());
    }
    if points < 2 {
        return Err(format!("{points} points"));
    }
    if data.len() != variables * points * 8 {
        return Err(format!("{} data bytes, expected {}", data.len(), variables * points * 8));
    }

    let mut columns = vec![Vec::with_capacity(points); variables];
    for (index, chunk) in data.chunks_exact(8).enumerate() {
        let value = f64::from_le_bytes(chunk.try_into().unwrap());
        if !value.is_finite() {
            return Err(format!("{} is not finite at point {}", names[index % variables], index / variables));
        }
        columns[index % variables].push(value);
    }
    let time = columns.remove(0);
    if time.windows(2).any(|pair| pair[1] < pair[0]) {
        return Err("time runs backwards".into());
    }
    Ok(Waves::new(time, names.into_iter().skip(1).zip(columns).collect()))
}

#[cfg(test)]
pub fn encode(names: &[&str], rows: &[Vec<f64>]) -> Vec<u8> {
    let mut text = format!(
        "Title: test\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: {}\nNo. Points: {}\nVariables:\n",
        names.len(),
        rows.len()
    );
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

    fn sample() -> Vec<u8> {
        encode(&["time", "v(a)", "i(vs)"], &[vec![0.0, 0.0, 1e-6], vec![1e-9, 1.8, -2e-6]])
    }

    #[test]
    fn reads_columns_by_name() {
        let waves = read(&sample()).unwrap();
        assert_eq!(waves.time, vec![0.0, 1e-9]);
        assert_eq!(waves.get("V(A)").unwrap(), &[0.0, 1.8]);
        assert_eq!(waves.get("i(vs)").unwrap(), &[1e-6, -2e-6]);
        assert!(waves.get("v(b)").is_err());
    }

    #[test]
    fn truncated_data_fails() {
        let bytes = sample();
        assert!(read(&bytes[..bytes.len() - 3]).unwrap_err().contains("data bytes"));
    }

    #[test]
    fn missing_or_garbled_header_fails() {
        assert!(read(b"").unwrap_err().contains("Binary"));
        let text = String::from_utf8_lossy(&sample()).replace("No. Points: 2", "No. Points: two").into_bytes();
        assert!(read(&text).is_err());
        let complex = String::from_utf8_lossy(&sample()).replace("Flags: real", "Flags: complex").into_bytes();
        assert!(read(&complex).unwrap_err().contains("complex"));
    }

    #[test]
    fn non_finite_value_fails() {
        let bytes = encode(&["time", "v(a)"], &[vec![0.0, 0.0], vec![1e-9, f64::NAN]]);
        assert!(read(&bytes).unwrap_err().contains("not finite"));
    }

    #[test]
    fn backwards_time_fails() {
        let bytes = encode(&["time", "v(a)"], &[vec![1e-9, 0.0], vec![0.0, 1.0]]);
        assert!(read(&bytes).unwrap_err().contains("backwards"));
    }
}
