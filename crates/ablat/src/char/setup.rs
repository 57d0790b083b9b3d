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
    constraint: ConstraintSetup,
    slew_index_ns: Vec<f64>,
    max_transition: String,
    grid: BTreeMap<String, GridEntry>,
    cell: Vec<CellEntry>,
}

/// A grid as the set-up gives it: the count of input transitions, taken from
/// the slew index up to the cell's clock max_transition, and the loads.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct GridEntry {
    slews: usize,
    loads_pf: Vec<f64>,
    settle_ns: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Point {
    pub slew_ns: f64,
    pub load_pf: f64,
}

/// Setup, hold and least pulse width searches.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ConstraintSetup {
    /// Clock period of every trial; a trial is a reset cycle and a test cycle.
    pub period_ns: f64,
    /// Data offsets of the coarse sweep, the least and the greatest.
    pub offsets_ns: [f64; 2],
    /// Load on the output while a constraint is searched.
    pub load_pf: f64,
    /// Greatest time step of a search's transient.
    pub max_step_ps: f64,
    /// Clock transition of the pulse width search, and its narrowest width.
    pub width_slew_ns: f64,
    pub narrowest_ns: f64,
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
    max_transition_ns: Option<f64>,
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
    pub constraint: ConstraintSetup,
    pub corners: Vec<Corner>,
    /// Each cell's grids, by cell and grid name
    grids: BTreeMap<(String, String), Grid>,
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

/// The relaxed trial puts the data edge a quarter period from the test edge,
/// so every offset of the sweep must lie closer than that.
fn check_constraint(constraint: ConstraintSetup) -> Result<ConstraintSetup, String> {
    let [least, greatest] = constraint.offsets_ns;
    let quarter = constraint.period_ns / 4.0;
    if !(least < greatest && least > -quarter && greatest < quarter) {
        return Err(format!(
            "[constraint]: offsets_ns {least} to {greatest} must rise and lie within a quarter of period_ns {}",
            constraint.period_ns
        ));
    }
    if !(constraint.load_pf >= 0.0 && constraint.max_step_ps >= 5.0 && constraint.width_slew_ns > 0.0 && constraint.narrowest_ns > constraint.width_slew_ns / 0.6) {
        return Err("[constraint]: load_pf must not be below 0, max_step_ps not below 5, and narrowest_ns must exceed the full ramp of width_slew_ns".into());
    }
    Ok(constraint)
}

/// `count` points of `index` from its first up to `top`, spread evenly by
/// position, with `keep` among them where it lies below `top`.
pub fn pick(index: &[f64], top: f64, count: usize, keep: f64) -> Result<Vec<f64>, String> {
    let last = index.iter().position(|&point| point == top).ok_or(format!("{top} ns is not a point of the slew index"))?;
    if count == 0 || count > last + 1 {
        return Err(format!("{count} transitions asked of the {} index points up to {top} ns", last + 1));
    }
    let mut chosen: Vec<usize> =
        (0..count).map(|step| if count == 1 { last } else { (step as f64 * last as f64 / (count - 1) as f64).round() as usize }).collect();
    if let Some(wanted) = index[..=last].iter().position(|&point| point == keep) {
        if !chosen.contains(&wanted) && count > 2 {
            let nearest = (1..count - 1).min_by_key(|&slot| chosen[slot].abs_diff(wanted)).expect("an inner point");
            chosen[nearest] = wanted;
            chosen.sort();
        }
    }
    chosen.dedup();
    if chosen.len() != count {
        return Err(format!("{count} distinct transitions cannot be picked up to {top} ns"));
    }
    Ok(chosen.into_iter().map(|slot| index[slot]).collect())
}

/// Each cell's clock or enable max_transition in ns, from the clock-slew bench's file.
fn read_limits(path: &Path) -> Result<BTreeMap<String, BTreeMap<String, f64>>, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    toml::from_str(&text).map_err(|error| format!("{}: {error}", path.display()))
}

impl Setup {
    pub fn read(path: &Path, root: &Path) -> Result<Setup, String> {
        let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
        let file: SetupFile = toml::from_str(&text).map_err(|error| format!("{}: {error}", path.display()))?;
        let root = &root.canonicalize().map_err(|error| format!("{}: {error}", root.display()))?;
        let corners = read_corners(&root.join(expand(&file.corners, "")?))?;
        let limits_path = root.join(expand(&file.max_transition, "")?);
        let mut limits = None;
        let mut grids = BTreeMap::new();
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

            // The slew index ends at the clock pin's max_transition.
            let top = match entry.max_transition_ns {
                Some(top) => top,
                None => {
                    if limits.is_none() {
                        limits = Some(read_limits(&limits_path)?);
                    }
                    let clock = kind.inputs()[0].to_string();
                    *limits
                        .as_ref()
                        .and_then(|limits| limits.get(&entry.name))
                        .and_then(|pins| pins.get(&clock))
                        .ok_or(format!("cell {}: {} gives no max_transition of {clock}", entry.name, limits_path.display()))?
                }
            };
            let names: Vec<String> =
                std::iter::once("default").chain(corners.iter().map(|corner| corner.name.as_str())).map(|name| format!("{grid}{name}")).collect();
            for (name, given) in file.grid.iter().filter(|(name, _)| names.contains(name)) {
                let slews_ns = pick(&file.slew_index_ns, top, given.slews, file.verilog.slew_ns)
                    .map_err(|error| format!("cell {}, grid {name}: {error}", entry.name))?;
                let built = Grid { slews_ns, loads_pf: given.loads_pf.clone(), settle_ns: given.settle_ns };
                check_grid(name, &built)?;
                grids.insert((entry.name.clone(), name.clone()), built);
            }
            cells.push(CellSetup { name: entry.name, kind, grid, netlist, lef });
        }
        Ok(Setup {
            models: expand(&file.models, "")?,
            typical: file.typical,
            verilog: file.verilog,
            constraint: check_constraint(file.constraint)?,
            corners,
            grids,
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
        let own = (cell.name.clone(), format!("{}{corner}", cell.grid));
        let default = (cell.name.clone(), format!("{}default", cell.grid));
        self.grids.get(&own).or(self.grids.get(&default)).ok_or(format!("cell {}: no [grid.{}default]", cell.name, cell.grid))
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
pub(crate) mod tests {
    use super::*;

    /// The searches' set-up of tech/char.toml.
    pub(crate) fn constraint_example() -> ConstraintSetup {
        ConstraintSetup { period_ns: 2.8, offsets_ns: [-0.6, 0.6], load_pf: 0.0121, max_step_ps: 20.0, width_slew_ns: 0.01, narrowest_ns: 0.02 }
    }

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

    const INDEX: [f64; 13] = [0.01, 0.01735, 0.02602, 0.03903, 0.05855, 0.08782, 0.13172, 0.19757, 0.29634, 0.44449, 0.6667, 1.0, 1.5];

    #[test]
    fn transitions_are_spread_up_to_the_top() {
        assert_eq!(pick(&INDEX, 1.5, 7, 0.05855).unwrap(), vec![0.01, 0.02602, 0.05855, 0.13172, 0.29634, 0.6667, 1.5]);
        assert_eq!(pick(&INDEX, 0.13172, 7, 0.05855).unwrap(), INDEX[..7].to_vec());
        assert_eq!(pick(&INDEX, 0.01, 1, 0.05855).unwrap(), vec![0.01]);
    }

    #[test]
    fn the_kept_point_replaces_its_nearest_inner_neighbour() {
        // By position alone five points up to 1.5 ns would be 0.01, 0.03903, 0.13172, 0.44449 and 1.5.
        assert_eq!(pick(&INDEX, 1.5, 5, 0.05855).unwrap(), vec![0.01, 0.05855, 0.13172, 0.44449, 1.5]);
        assert_eq!(pick(&INDEX, 0.44449, 7, 0.05855).unwrap(), vec![0.01, 0.02602, 0.05855, 0.08782, 0.13172, 0.29634, 0.44449]);
        // A point above the top is not kept.
        assert_eq!(pick(&INDEX, 0.02602, 3, 0.05855).unwrap(), vec![0.01, 0.01735, 0.02602]);
    }

    #[test]
    fn a_top_off_the_index_or_too_many_points_is_refused() {
        assert!(pick(&INDEX, 0.3, 5, 0.05855).unwrap_err().contains("not a point of the slew index"));
        assert!(pick(&INDEX, 0.02602, 4, 0.05855).unwrap_err().contains("4 transitions asked of the 3 index points"));
        assert!(pick(&INDEX, 0.02602, 0, 0.05855).is_err());
    }

    #[test]
    fn constraint_set_up_is_checked() {
        let good = constraint_example();
        assert!(check_constraint(good.clone()).is_ok());
        // The offsets must lie within a quarter period: 0.7 ns here.
        assert!(check_constraint(ConstraintSetup { offsets_ns: [-0.6, 0.69], ..good.clone() }).is_ok());
        assert!(check_constraint(ConstraintSetup { offsets_ns: [-0.6, 0.71], ..good.clone() }).is_err());
        assert!(check_constraint(ConstraintSetup { offsets_ns: [-0.71, 0.6], ..good.clone() }).is_err());
        assert!(check_constraint(ConstraintSetup { offsets_ns: [0.6, -0.6], ..good.clone() }).is_err());
        // The narrowest width must exceed the full ramp of 16.7 ps.
        assert!(check_constraint(ConstraintSetup { narrowest_ns: 0.016, ..good.clone() }).is_err());
        assert!(check_constraint(ConstraintSetup { max_step_ps: 4.0, ..good.clone() }).is_err());
        assert!(check_constraint(ConstraintSetup { load_pf: -0.001, ..good }).is_err());
    }

    #[test]
    fn environment_names_expand() {
        std::env::set_var("ABLAT_TEST_ROOT", "/kit");
        assert_eq!(expand("$ABLAT_TEST_ROOT/x/{cell}.spice", "c").unwrap(), PathBuf::from("/kit/x/c.spice"));
        assert!(expand("$ABLAT_NOT_SET_ANYWHERE/x", "c").is_err());
    }
}
