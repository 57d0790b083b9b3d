//! The characterisation set-up (tech/char.toml) and the corners of the
//! specification that it names.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use serde::Deserialize;

use super::model::{Corner, Kind};

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct SetupFile {
    corners: String,
    models: String,
    netlist: String,
    lef: String,
    typical: String,
    verilog: Point,
    grid: BTreeMap<String, Grid>,
    cell: Vec<CellEntry>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Point {
    pub slew_ns: f64,
    pub load_pf: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Grid {
    pub slews_ns: Vec<f64>,
    pub loads_pf: Vec<f64>,
    /// Time after an input ramp ends before the next step starts.
    pub settle_ns: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct CellEntry {
    name: String,
    kind: String,
    clock: Option<String>,
    data: Option<String>,
    enable: Option<String>,
    input: Option<String>,
    output: String,
    grid: Option<String>,
    netlist: Option<String>,
    lef: Option<String>,
}

#[derive(Clone, Debug)]
pub struct CellSetup {
    pub name: String,
    pub kind: Kind,
    /// Prefix of the cell's own grids, as in [grid.pulse_tt_025]; empty for the library's.
    pub grid: String,
    pub netlist: PathBuf,
    pub lef: PathBuf,
}

#[derive(Debug)]
pub struct Setup {
    pub models: PathBuf,
    pub typical: String,
    pub verilog: Point,
    pub corners: Vec<Corner>,
    grids: BTreeMap<String, Grid>,
    cells: Vec<CellSetup>,
}

/// A path with $NAME taken from the environment and {cell} filled in.
fn expand(text: &str, cell: &str) -> Result<PathBuf, String> {
    let mut result = String::new();
    let mut rest = text;
    while let Some(start) = rest.find('$') {
        result += &rest[..start];
        let name: String = rest[start + 1..].chars().take_while(|c| c.is_ascii_alphanumeric() || *c == '_').collect();
        let value = std::env::var(&name).map_err(|_| format!("{text}: ${name} is not set"))?;
        result += &value;
        rest = &rest[start + 1 + name.len()..];
    }
    result += rest;
    Ok(PathBuf::from(result.replace("{cell}", cell)))
}

#[derive(Deserialize)]
struct CornerEntry {
    name: String,
    process: String,
    vdd: f64,
    temp: f64,
}

fn read_corners(path: &Path) -> Result<Vec<Corner>, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    let value: toml::Value = toml::from_str(&text).map_err(|error| format!("{}: {error}", path.display()))?;
    let list = value.get("corner").cloned().ok_or(format!("{}: no [[corner]]", path.display()))?;
    let entries: Vec<CornerEntry> = list.try_into().map_err(|error| format!("{}: {error}", path.display()))?;
    Ok(entries.into_iter().map(|entry| Corner { name: entry.name, process: entry.process, vdd: entry.vdd, temp: entry.temp }).collect())
}

fn check_grid(name: &str, grid: &Grid) -> Result<(), String> {
    for (what, values) in [("slews_ns", &grid.slews_ns), ("loads_pf", &grid.loads_pf)] {
        if values.is_empty() || values.windows(2).any(|pair| pair[1] <= pair[0]) || values[0] < 0.0 {
            return Err(format!("grid {name}: {what} must rise from a value not below 0"));
        }
    }
    if grid.slews_ns[0] <= 0.0 || grid.settle_ns <= 0.0 {
        return Err(format!("grid {name}: slews and settle_ns must be above 0"));
    }
    Ok(())
}

impl Setup {
    pub fn read(path: &Path, root: &Path) -> Result<Setup, String> {
        let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
        let file: SetupFile = toml::from_str(&text).map_err(|error| format!("{}: {error}", path.display()))?;
        let root = &root.canonicalize().map_err(|error| format!("{}: {error}", root.display()))?;
        let corners = read_corners(&root.join(expand(&file.corners, "")?))?;
        for (name, grid) in &file.grid {
            check_grid(name, grid)?;
        }
        let mut cells = Vec::new();
        for entry in file.cell {
            let pin = |value: &Option<String>, role: &str| -> Result<String, String> {
                value.clone().ok_or(format!("cell {}: kind {} needs {role}", entry.name, entry.kind))
            };
            let kind = match entry.kind.as_str() {
                "flop" => Kind::Flop { clock: pin(&entry.clock, "clock")?, data: pin(&entry.data, "data")?, output: entry.output.clone() },
                "latch" => Kind::Latch { enable: pin(&entry.enable, "enable")?, data: pin(&entry.data, "data")?, output: entry.output.clone() },
                "pulse" => Kind::Pulse { clock: pin(&entry.clock, "clock")?, output: entry.output.clone() },
                "buffer" => Kind::Buffer { input: pin(&entry.input, "input")?, output: entry.output.clone() },
                other => return Err(format!("cell {}: unknown kind {other:?}", entry.name)),
            };
            let netlist = root.join(expand(entry.netlist.as_deref().unwrap_or(&file.netlist), &entry.name)?);
            let lef = root.join(expand(entry.lef.as_deref().unwrap_or(&file.lef), &entry.name)?);
            let grid = entry.grid.map(|prefix| format!("{prefix}_")).unwrap_or_default();
            if !file.grid.contains_key(&format!("{grid}default")) {
                return Err(format!("cell {}: no [grid.{grid}default]", entry.name));
            }
            cells.push(CellSetup { name: entry.name, kind, grid, netlist, lef });
        }
        Ok(Setup {
            models: expand(&file.models, "")?,
            typical: file.typical,
            verilog: file.verilog,
            corners,
            grids: file.grid,
            cells,
        })
    }

    pub fn cell(&self, name: &str) -> Result<&CellSetup, String> {
        self.cells.iter().find(|cell| cell.name == name).ok_or(format!("{name} is not a cell of the set-up"))
    }

    pub fn corner(&self, name: &str) -> Result<&Corner, String> {
        self.corners.iter().find(|corner| corner.name == name).ok_or(format!("{name} is not a corner of the specification"))
    }

    pub fn grid(&self, cell: &CellSetup, corner: &str) -> Result<&Grid, String> {
        let own = format!("{}{corner}", cell.grid);
        let default = format!("{}default", cell.grid);
        self.grids.get(&own).or(self.grids.get(&default)).ok_or(format!("cell {}: no [grid.{default}]", cell.name))
    }
}

/// Area in um2 from the SIZE of CELL's MACRO in a LEF file.
pub fn lef_area(path: &Path, cell: &str) -> Result<f64, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{cell}: {}: {error}", path.display()))?;
    let mut inside = false;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name] => inside = *name == cell,
            ["SIZE", width, "BY", height, ";"] if inside => {
                let number = |word: &str| word.parse::<f64>().map_err(|_| format!("{cell}: {}: unreadable SIZE", path.display()));
                return Ok(number(width)? * number(height)?);
            }
            _ => {}
        }
    }
    Err(format!("{cell}: {} has no SIZE for MACRO {cell}", path.display()))
}

/// Port names of CELL's .subckt line, continuation lines included.
pub fn subckt_ports(path: &Path, cell: &str) -> Result<Vec<String>, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{cell}: {}: {error}", path.display()))?;
    let lines: Vec<&str> = text.lines().collect();
    for (index, line) in lines.iter().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == cell {
            let mut ports: Vec<String> = words[2..].iter().map(|word| word.to_string()).collect();
            for more in &lines[index + 1..] {
                match more.strip_prefix('+') {
                    Some(rest) => ports.extend(rest.split_whitespace().map(String::from)),
                    None => break,
                }
            }
            return Ok(ports);
        }
    }
    Err(format!("{cell}: {} has no .subckt {cell}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn lef_area_of_the_named_macro() {
        let folder = std::env::temp_dir().join(format!("ablat-lef-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("two.lef");
        std::fs::write(&path, "MACRO a\n  SIZE 1.0 BY 3.33 ;\nEND a\nMACRO b\n  SIZE 2.4 BY 3.33 ;\nEND b\n").unwrap();
        assert!((lef_area(&path, "b").unwrap() - 2.4 * 3.33).abs() < 1e-12);
        assert!(lef_area(&path, "c").is_err());
        std::fs::write(&path, "MACRO b\n  SIZE wide BY 3.33 ;\n").unwrap();
        assert!(lef_area(&path, "b").is_err());
        assert!(lef_area(&folder.join("none.lef"), "b").is_err());
    }

    #[test]
    fn grids_must_rise() {
        let good = Grid { slews_ns: vec![0.01, 0.1], loads_pf: vec![0.0, 0.01], settle_ns: 1.0 };
        assert!(check_grid("g", &good).is_ok());
        let flat = Grid { slews_ns: vec![0.01, 0.01], ..good.clone() };
        assert!(check_grid("g", &flat).is_err());
        let zero = Grid { slews_ns: vec![0.0, 0.01], ..good.clone() };
        assert!(check_grid("g", &zero).is_err());
    }

    #[test]
    fn environment_names_expand() {
        std::env::set_var("ABLAT_TEST_ROOT", "/kit");
        assert_eq!(expand("$ABLAT_TEST_ROOT/x/{cell}.spice", "c").unwrap(), PathBuf::from("/kit/x/c.spice"));
        assert!(expand("$ABLAT_NOT_SET_ANYWHERE/x", "c").is_err());
    }
}
