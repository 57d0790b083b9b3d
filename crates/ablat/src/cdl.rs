//! Reader for the hand-written CDL of a cell: its ports and its devices with
//! their sizes, which the generators take as given.

use std::collections::BTreeMap;

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Device {
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
    pub model: String,
    /// Width and length in nm.
    pub width: i64,
    pub length: i64,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
}

pub const NFET: &str = "sky130_fd_pr__nfet_01v8";
pub const PFET: &str = "sky130_fd_pr__pfet_01v8";

impl Device {
    pub fn is_nmos(&self) -> bool {
        self.model == NFET
    }
}

impl Subckt {
    pub fn device(&self, name: &str) -> Result<&Device, String> {
        self.devices
            .iter()
            .find(|device| device.name == name)
            .ok_or_else(|| format!("subckt {} has no device {name}", self.name))
    }
}

/// Microns, with an optional `u` suffix, to whole nanometres.
fn nanometres(value: &str) -> Option<i64> {
    let number = value.strip_suffix('u').unwrap_or(value);
    let microns: f64 = number.parse().ok()?;
    let nm = microns * 1000.0;
    if !nm.is_finite() || nm <= 0.0 || (nm - nm.round()).abs() > 1e-6 {
        return None;
    }
    Some(nm.round() as i64)
}

/// Reads the one subckt named `cell`. Errors are one line and name the line.
pub fn parse(text: &str, cell: &str) -> Result<Subckt, String> {
    // join continuation lines, keeping the first line number of each
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        if let Some(rest) = line.strip_prefix('+') {
            match lines.last_mut() {
                Some((_, previous)) => {
                    previous.push(' ');
                    previous.push_str(rest.trim());
                }
                None => return Err(format!("line {}: continuation with no line before it", index + 1)),
            }
        } else {
            lines.push((index + 1, line.to_string()));
        }
    }

    let mut found: Option<Subckt> = None;
    let mut current: Option<Subckt> = None;
    for (number, line) in lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        let keyword = words[0].to_ascii_lowercase();
        match keyword.as_str() {
            ".subckt" => {
                if current.is_some() {
                    return Err(format!("line {number}: .subckt inside another subckt"));
                }
                let name = words.get(1).ok_or_else(|| format!("line {number}: .subckt without a name"))?;
                current = Some(Subckt {
                    name: name.to_string(),
                    ports: words[2..].iter().map(|port| port.to_string()).collect(),
                    devices: Vec::new(),
                });
            }
            ".ends" => {
                let done = current.take().ok_or_else(|| format!("line {number}: .ends without .subckt"))?;
                if done.name == cell {
                    found = Some(done);
                }
            }
            _ if keyword.starts_with('x') || keyword.starts_with('m') => {
                let subckt = current.as_mut().ok_or_else(|| format!("line {number}: device outside a subckt"))?;
                subckt.devices.push(device(number, &words)?);
            }
            _ if keyword.starts_with('.') => {}
            _ => return Err(format!("line {number}: cannot read {:?}", words[0])),
        }
    }
    if let Some(open) = current {
        return Err(format!("subckt {} has no .ends", open.name));
    }
    let subckt = found.ok_or_else(|| format!("no subckt {cell}"))?;
    if subckt.devices.is_empty() {
        return Err(format!("subckt {cell} has no devices"));
    }
    Ok(subckt)
}

fn device(number: usize, words: &[&str]) -> Result<Device, String> {
    let positional: Vec<&str> = words.iter().copied().take_while(|word| !word.contains('=')).collect();
    if positional.len() != 6 {
        return Err(format!("line {number}: {} needs drain, gate, source, bulk and model", words[0]));
    }
    let mut parameters: BTreeMap<String, &str> = BTreeMap::new();
    for word in &words[positional.len()..] {
        let (key, value) = word
            .split_once('=')
            .ok_or_else(|| format!("line {number}: {:?} is not a parameter", word))?;
        parameters.insert(key.to_ascii_lowercase(), value);
    }
    let model = positional[5].to_string();
    if model != NFET && model != PFET {
        return Err(format!("line {number}: model {model} is neither {NFET} nor {PFET}"));
    }
    let size = |key: &str| -> Result<i64, String> {
        let value = parameters.get(key).ok_or_else(|| format!("line {number}: {} has no {key}=", words[0]))?;
        nanometres(value).ok_or_else(|| format!("line {number}: {key}={value} is not a size in microns"))
    };
    for key in parameters.keys() {
        if !matches!(key.as_str(), "w" | "l") {
            return Err(format!("line {number}: parameter {key} is not drawn by the generators"));
        }
    }
    Ok(Device {
        name: positional[0].to_string(),
        drain: positional[1].to_string(),
        gate: positional[2].to_string(),
        source: positional[3].to_string(),
        bulk: positional[4].to_string(),
        model,
        width: size("w")?,
        length: size("l")?,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    const INVERTER: &str = "* test inverter
.subckt ab_inv A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8
+ w=1 l=0.15
.ends
";

    #[test]
    fn reads_ports_devices_and_sizes() {
        let subckt = parse(INVERTER, "ab_inv").unwrap();
        assert_eq!(subckt.ports, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        assert_eq!(subckt.devices.len(), 2);
        assert_eq!(subckt.devices[0].width, 650);
        assert_eq!(subckt.devices[1].width, 1000);
        assert_eq!(subckt.devices[1].length, 150);
        assert!(subckt.devices[0].is_nmos());
    }

    #[test]
    fn missing_subckt_is_an_error() {
        assert_eq!(parse(INVERTER, "ab_nosuch_1").unwrap_err(), "no subckt ab_nosuch_1");
    }

    #[test]
    fn garbled_size_names_its_line() {
        let text = INVERTER.replace("w=0.65", "w=0.6.5");
        let error = parse(&text, "ab_inv").unwrap_err();
        assert!(error.starts_with("line 3:"), "{error}");
    }

    #[test]
    fn unknown_model_is_an_error() {
        let text = INVERTER.replace("sky130_fd_pr__nfet_01v8", "nokit_nfet");
        assert!(parse(&text, "ab_inv").unwrap_err().contains("nokit_nfet"));
    }

    #[test]
    fn missing_ends_is_an_error() {
        let text = INVERTER.replace(".ends\n", "");
        assert!(parse(&text, "ab_inv").is_err());
    }

    #[test]
    fn short_device_line_is_an_error() {
        let text = INVERTER.replace("XMN Y A VGND VNB", "XMN Y A VGND");
        assert!(parse(&text, "ab_inv").unwrap_err().starts_with("line 3:"));
    }

    #[test]
    fn text_that_is_no_cdl_is_an_error() {
        assert!(parse("\u{1}\u{2} garbage\n", "ab_inv").is_err());
    }
}
