//! Liberty writer for one corner's measured cells. We check every table as we
//! print it and refuse the whole library on the first flaw, so that a partial
//! or ragged file never reaches STA. The cells are printed first and the table
//! templates, one for each shape in use, are put in front of them after.

use std::collections::BTreeSet;

use super::model::{
    Arc, Cell, Constraint, ConstraintTable, ConstraintType, InputPin, Kind, Library, OutputPin, PinEnergy, Sense, Table, TimingType,
};

/// Significant digits of every number in the Liberty and Verilog views.
pub const SIGNIFICANT_DIGITS: usize = 6;

/// A finite value in plain decimals, rounded to `SIGNIFICANT_DIGITS`; None
/// for NaN and the infinities.
pub fn number(value: f64) -> Option<String> {
    if !value.is_finite() {
        return None;
    }

    // Rust's exponent format rounds correctly, 9.9999996 to 1.00000e1 included,
    // so we take its digits and move the point ourselves.
    let scientific = format!("{:.*e}", SIGNIFICANT_DIGITS - 1, value.abs());
    let (mantissa, exponent) = scientific.split_once('e')?;
    let exponent: i32 = exponent.parse().ok()?;
    let digits: String = mantissa.chars().filter(|character| *character != '.').collect();

    let body = if exponent < 0 {
        format!("0.{}{digits}", "0".repeat((-exponent - 1) as usize))
    } else if exponent as usize >= digits.len() - 1 {
        format!("{digits}{}", "0".repeat(exponent as usize + 1 - digits.len()))
    } else {
        let point = exponent as usize + 1;
        format!("{}.{}", &digits[..point], &digits[point..])
    };
    let negative = value < 0.0 && digits.bytes().any(|digit| digit != b'0');
    Some(if negative { format!("-{body}") } else { body })
}

fn printed(value: f64, place: &str) -> Result<String, String> {
    number(value).ok_or_else(|| format!("liberty: {place} is {value}"))
}

fn list(values: &[f64], place: &str) -> Result<String, String> {
    let printed: Result<Vec<String>, String> = values.iter().map(|value| printed(*value, place)).collect();
    Ok(printed?.join(", "))
}

/// Indented Liberty text.
struct Text {
    body: String,
    depth: usize,
}

impl Text {
    fn new(depth: usize) -> Text {
        Text { body: String::new(), depth }
    }

    fn line(&mut self, text: &str) {
        for _ in 0..self.depth {
            self.body.push_str("    ");
        }
        self.body.push_str(text);
        self.body.push('\n');
    }

    fn open(&mut self, head: &str) {
        self.line(&format!("{head} {{"));
        self.depth += 1;
    }

    fn close(&mut self) {
        self.depth -= 1;
        self.line("}");
    }

    fn attribute(&mut self, name: &str, value: &str) {
        self.line(&format!("{name} : {value};"));
    }

    fn string(&mut self, name: &str, value: &str) {
        self.line(&format!("{name} : \"{value}\";"));
    }

    fn number(&mut self, name: &str, value: f64, place: &str) -> Result<(), String> {
        let value = printed(value, &format!("{place} {name}"))?;
        self.attribute(name, &value);
        Ok(())
    }

    fn values(&mut self, rows: &[String]) {
        let last = rows.len() - 1;
        for (number, row) in rows.iter().enumerate() {
            let head = if number == 0 { "values (" } else { "        " };
            let tail = if number == last { ");" } else { ", \\" };
            self.line(&format!("{head}\"{row}\"{tail}"));
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
enum Template {
    Delay(usize, usize),
    Power(usize, usize),
    InputPower(usize),
    Constraint(usize, usize),
}

impl Template {
    fn name(&self) -> String {
        match self {
            Template::Delay(rows, columns) => format!("delay_template{rows}x{columns}"),
            Template::Power(rows, columns) => format!("power_template{rows}x{columns}"),
            Template::InputPower(rows) => format!("power_template{rows}"),
            Template::Constraint(rows, columns) => format!("constraint_template{rows}x{columns}"),
        }
    }

    fn write(&self, text: &mut Text) -> Result<(), String> {
        let ordinals = |count: usize| (1..=count).map(|ordinal| ordinal as f64).collect::<Vec<f64>>();
        let place = format!("template {}", self.name());
        let (group, variable_1, variable_2, rows, columns) = match *self {
            Template::Delay(rows, columns) => {
                ("lu_table_template", "input_net_transition", "total_output_net_capacitance", rows, Some(columns))
            }
            Template::Power(rows, columns) => {
                ("power_lut_template", "input_transition_time", "total_output_net_capacitance", rows, Some(columns))
            }
            Template::InputPower(rows) => ("power_lut_template", "input_transition_time", "", rows, None),
            Template::Constraint(rows, columns) => {
                ("lu_table_template", "constrained_pin_transition", "related_pin_transition", rows, Some(columns))
            }
        };
        text.open(&format!("{group} (\"{}\")", self.name()));
        text.string("variable_1", variable_1);
        if columns.is_some() {
            text.string("variable_2", variable_2);
        }
        text.line(&format!("index_1 (\"{}\");", list(&ordinals(rows), &place)?));
        if let Some(columns) = columns {
            text.line(&format!("index_2 (\"{}\");", list(&ordinals(columns), &place)?));
        }
        text.close();
        Ok(())
    }
}

fn check_index(index: &[f64], name: &str, place: &str) -> Result<(), String> {
    if index.is_empty() {
        return Err(format!("liberty: {place}: {name} is empty"));
    }
    if let Some(value) = index.iter().find(|value| !value.is_finite()) {
        return Err(format!("liberty: {place}: {name} holds {value}"));
    }
    if let Some(pair) = index.windows(2).find(|pair| pair[1] <= pair[0]) {
        return Err(format!("liberty: {place}: {name} is not strictly increasing ({} then {})", pair[0], pair[1]));
    }
    Ok(())
}

fn check_table(table: &Table, place: &str) -> Result<(), String> {
    check_index(&table.slews_ns, "index_1", place)?;
    check_index(&table.loads_pf, "index_2", place)?;
    if table.values.len() != table.slews_ns.len() {
        return Err(format!(
            "liberty: {place}: {} rows of values for {} input transitions",
            table.values.len(),
            table.slews_ns.len()
        ));
    }
    for (number, row) in table.values.iter().enumerate() {
        if row.len() != table.loads_pf.len() {
            return Err(format!(
                "liberty: {place}: row {} has {} values for {} loads",
                number + 1,
                row.len(),
                table.loads_pf.len()
            ));
        }
        if let Some(value) = row.iter().find(|value| !value.is_finite()) {
            return Err(format!("liberty: {place}: row {} holds {value}", number + 1));
        }
    }
    Ok(())
}

/// One cell's groups, and the templates its tables name.
struct CellWriter<'a> {
    cell: &'a Cell,
    text: Text,
    templates: BTreeSet<Template>,
}

impl CellWriter<'_> {
    fn table(&mut self, group: &str, delay: bool, table: &Table, place: &str) -> Result<(), String> {
        let place = format!("{place}, {group}");
        check_table(table, &place)?;

        let (rows, columns) = (table.slews_ns.len(), table.loads_pf.len());
        let template = if delay { Template::Delay(rows, columns) } else { Template::Power(rows, columns) };
        self.templates.insert(template);

        let slews = list(&table.slews_ns, &place)?;
        let loads = list(&table.loads_pf, &place)?;
        let values: Result<Vec<String>, String> = table.values.iter().map(|row| list(row, &place)).collect();
        self.text.open(&format!("{group} (\"{}\")", template.name()));
        self.text.line(&format!("index_1 (\"{slews}\");"));
        self.text.line(&format!("index_2 (\"{loads}\");"));
        self.text.values(&values?);
        self.text.close();
        Ok(())
    }

    fn input_energy(&mut self, group: &str, energy: &PinEnergy, values: &[f64], place: &str) -> Result<(), String> {
        let place = format!("{place}, {group}");
        check_index(&energy.slews_ns, "index_1", &place)?;
        if values.len() != energy.slews_ns.len() {
            return Err(format!(
                "liberty: {place}: {} values for {} input transitions",
                values.len(),
                energy.slews_ns.len()
            ));
        }

        let template = Template::InputPower(values.len());
        self.templates.insert(template);

        let slews = list(&energy.slews_ns, &place)?;
        let row = list(values, &place)?;
        self.text.open(&format!("{group} (\"{}\")", template.name()));
        self.text.line(&format!("index_1 (\"{slews}\");"));
        self.text.values(&[row]);
        self.text.close();
        Ok(())
    }

    fn constraint_table(&mut self, group: &str, table: &ConstraintTable, place: &str) -> Result<(), String> {
        let place = format!("{place}, {group}");
        let shaped = Table { slews_ns: table.data_slews_ns.clone(), loads_pf: table.clock_slews_ns.clone(), values: table.values.clone() };
        check_table(&shaped, &place)?;

        let template = Template::Constraint(table.data_slews_ns.len(), table.clock_slews_ns.len());
        self.templates.insert(template);

        let values: Result<Vec<String>, String> = table.values.iter().map(|row| list(row, &place)).collect();
        self.text.open(&format!("{group} (\"{}\")", template.name()));
        self.text.line(&format!("index_1 (\"{}\");", list(&table.data_slews_ns, &place)?));
        self.text.line(&format!("index_2 (\"{}\");", list(&table.clock_slews_ns, &place)?));
        self.text.values(&values?);
        self.text.close();
        Ok(())
    }

    fn constraint(&mut self, constraint: &Constraint, place: &str) -> Result<(), String> {
        let place = format!("{place}, {} to {}", constraint_type(constraint.timing_type), constraint.related_pin);
        if !self.cell.inputs.iter().any(|pin| pin.name == constraint.related_pin) {
            return Err(format!("liberty: {place}: the cell has no input {}", constraint.related_pin));
        }
        self.text.open("timing ()");
        self.text.string("related_pin", &constraint.related_pin);
        self.text.string("timing_type", constraint_type(constraint.timing_type));
        self.constraint_table("rise_constraint", &constraint.rise, &place)?;
        self.constraint_table("fall_constraint", &constraint.fall, &place)?;
        self.text.close();
        Ok(())
    }

    fn power_pins(&mut self) {
        for (pin, kind) in
            [("VPWR", "primary_power"), ("VPB", "primary_power"), ("VGND", "primary_ground"), ("VNB", "primary_ground")]
        {
            self.text.open(&format!("pg_pin (\"{pin}\")"));
            self.text.string("pg_type", kind);
            self.text.string("voltage_name", pin);
            self.text.close();
        }
    }

    fn input(&mut self, pin: &InputPin) -> Result<(), String> {
        let place = format!("cell {}, pin {}", self.cell.name, pin.name);
        self.text.open(&format!("pin (\"{}\")", pin.name));
        self.text.string("direction", "input");

        // capacitance() takes the greater of the two and so would pass over a
        // NaN in either, which we refuse first.
        self.text.number("rise_capacitance", pin.rise_capacitance, &place)?;
        self.text.number("fall_capacitance", pin.fall_capacitance, &place)?;
        self.text.number("capacitance", pin.capacitance(), &place)?;
        if pin.clock {
            self.text.string("clock", "true");
        }
        self.text.number("max_transition", pin.max_transition, &place)?;
        if let Some(width) = pin.min_pulse_width_high {
            self.text.number("min_pulse_width_high", width, &place)?;
        }
        if let Some(width) = pin.min_pulse_width_low {
            self.text.number("min_pulse_width_low", width, &place)?;
        }
        self.text.string("related_power_pin", "VPWR");
        self.text.string("related_ground_pin", "VGND");

        for energy in &pin.energy {
            self.text.open("internal_power ()");
            if let Some(when) = &energy.when {
                self.text.string("when", when);
            }
            self.input_energy("rise_power", energy, &energy.rise, &place)?;
            self.input_energy("fall_power", energy, &energy.fall, &place)?;
            self.text.close();
        }
        for constraint in &pin.constraints {
            self.constraint(constraint, &place)?;
        }

        self.text.close();
        Ok(())
    }

    fn arc(&mut self, arc: &Arc, place: &str) -> Result<(), String> {
        let place = format!("{place}, arc from {}", arc.related_pin);
        if !self.cell.inputs.iter().any(|pin| pin.name == arc.related_pin) {
            return Err(format!("liberty: {place}: the cell has no input {}", arc.related_pin));
        }

        self.text.open("timing ()");
        self.text.string("related_pin", &arc.related_pin);
        self.text.string("timing_type", timing_type(&arc.timing_type));
        self.text.string("timing_sense", sense(&arc.sense));
        if let Some(when) = &arc.when {
            self.text.string("when", when);
        }
        if arc.cell_rise.is_none() && arc.cell_fall.is_none() {
            return Err(format!("liberty: {place}: the arc has no delay table"));
        }
        for (group, table, partner) in [
            ("cell_rise", &arc.cell_rise, &arc.rise_transition),
            ("cell_fall", &arc.cell_fall, &arc.fall_transition),
        ] {
            if table.is_some() != partner.is_some() {
                return Err(format!("liberty: {place}: {group} and its transition must come together"));
            }
        }
        for (group, table) in [
            ("cell_rise", &arc.cell_rise),
            ("cell_fall", &arc.cell_fall),
            ("rise_transition", &arc.rise_transition),
            ("fall_transition", &arc.fall_transition),
        ] {
            if let Some(table) = table {
                self.table(group, true, table, &place)?;
            }
        }
        self.text.close();
        Ok(())
    }

    fn arc_energy(&mut self, arc: &Arc, place: &str) -> Result<(), String> {
        let place = format!("{place}, arc from {}", arc.related_pin);
        if arc.rise_energy.is_none() && arc.fall_energy.is_none() {
            return Ok(());
        }
        self.text.open("internal_power ()");
        self.text.string("related_pin", &arc.related_pin);
        if let Some(when) = &arc.when {
            self.text.string("when", when);
        }
        if let Some(table) = &arc.rise_energy {
            self.table("rise_power", false, table, &place)?;
        }
        if let Some(table) = &arc.fall_energy {
            self.table("fall_power", false, table, &place)?;
        }
        self.text.close();
        Ok(())
    }

    fn output(&mut self, pin: &OutputPin) -> Result<(), String> {
        let place = format!("cell {}, pin {}", self.cell.name, pin.name);
        let function = match &self.cell.kind {
            Kind::Flop { .. } | Kind::Latch { .. } => Some("IQ"),
            Kind::Buffer { input, .. } => Some(input.as_str()),
            Kind::Pulse { .. } => None,
        };

        self.text.open(&format!("pin (\"{}\")", pin.name));
        self.text.string("direction", "output");
        if let Some(function) = function {
            self.text.string("function", function);
        } else {
            self.text.string("pulse_clock", "rise_triggered_high_pulse");
        }
        self.text.number("max_capacitance", pin.max_capacitance, &place)?;
        self.text.string("related_power_pin", "VPWR");
        self.text.string("related_ground_pin", "VGND");

        for arc in &pin.arcs {
            self.arc(arc, &place)?;
        }
        for arc in &pin.arcs {
            self.arc_energy(arc, &place)?;
        }

        self.text.close();
        Ok(())
    }

    fn state(&mut self) {
        match &self.cell.kind {
            Kind::Flop { clock, data, .. } => {
                self.text.open("ff (\"IQ\",\"IQN\")");
                self.text.string("clocked_on", clock);
                self.text.string("next_state", data);
                self.text.close();
            }
            Kind::Latch { enable, data, .. } => {
                self.text.open("latch (\"IQ\",\"IQN\")");
                self.text.string("enable", enable);
                self.text.string("data_in", data);
                self.text.close();
            }
            Kind::Pulse { .. } | Kind::Buffer { .. } => {}
        }
    }

    fn write(&mut self) -> Result<(), String> {
        let cell = self.cell;
        let place = format!("cell {}", cell.name);
        cell.check_pins().map_err(|error| format!("liberty: {error}"))?;

        self.text.open(&format!("cell (\"{}\")", cell.name));
        self.text.number("area", cell.area_um2, &place)?;

        // leakage_nw() would pass a NaN on, and divides by the count of states.
        if cell.leakage.is_empty() {
            return Err(format!("liberty: {place}: no leakage state"));
        }
        for state in &cell.leakage {
            let place = format!("{place}, leakage when {}", state.when);
            self.text.open("leakage_power ()");
            self.text.string("when", &state.when);
            self.text.number("value", state.power_nw, &place)?;
            self.text.close();
        }
        self.text.number("cell_leakage_power", cell.leakage_nw(), &place)?;

        self.power_pins();
        self.state();
        for pin in &cell.inputs {
            self.input(pin)?;
        }
        for pin in &cell.outputs {
            self.output(pin)?;
        }

        self.text.close();
        Ok(())
    }
}

fn constraint_type(constraint_type: ConstraintType) -> &'static str {
    match constraint_type {
        ConstraintType::SetupRising => "setup_rising",
        ConstraintType::HoldRising => "hold_rising",
        ConstraintType::SetupFalling => "setup_falling",
        ConstraintType::HoldFalling => "hold_falling",
    }
}

pub(crate) fn timing_type(timing_type: &TimingType) -> &'static str {
    match timing_type {
        TimingType::RisingEdge => "rising_edge",
        TimingType::Combinational => "combinational",
    }
}

fn sense(sense: &Sense) -> &'static str {
    match sense {
        Sense::PositiveUnate => "positive_unate",
        Sense::NegativeUnate => "negative_unate",
        Sense::NonUnate => "non_unate",
    }
}

/// The greatest input transition of any table of the library. Each input pin
/// has its own max_transition, so this bounds the nets that no input limits,
/// such as an output driving a wire.
fn covered_transition(library: &Library) -> Option<f64> {
    let mut tops = Vec::new();
    for cell in &library.cells {
        for pin in &cell.inputs {
            tops.extend(pin.energy.iter().filter_map(|energy| energy.slews_ns.last()));
            for constraint in &pin.constraints {
                for table in [&constraint.rise, &constraint.fall] {
                    tops.extend(table.data_slews_ns.last());
                    tops.extend(table.clock_slews_ns.last());
                }
            }
        }
        for arc in cell.outputs.iter().flat_map(|pin| &pin.arcs) {
            for table in [
                &arc.cell_rise,
                &arc.cell_fall,
                &arc.rise_transition,
                &arc.fall_transition,
                &arc.rise_energy,
                &arc.fall_energy,
            ] {
                tops.extend(table.iter().filter_map(|table| table.slews_ns.last()));
            }
        }
    }
    tops.into_iter().reduce(f64::max)
}

pub fn write(library: &Library) -> Result<String, String> {
    let corner = &library.corner;
    let place = format!("corner {}", corner.name);
    if library.cells.is_empty() {
        return Err(format!("liberty: {place}: the library has no cell"));
    }

    // Cells
    let mut cells = Text::new(1);
    let mut templates = BTreeSet::new();
    let mut names = BTreeSet::new();
    for cell in &library.cells {
        if !names.insert(&cell.name) {
            return Err(format!("liberty: cell {} is given twice", cell.name));
        }
        let mut writer = CellWriter { cell, text: Text::new(1), templates: BTreeSet::new() };
        writer.write()?;
        cells.body.push('\n');
        cells.body.push_str(&writer.text.body);
        templates.append(&mut writer.templates);
    }

    // Units and thresholds
    let mut text = Text::new(0);
    text.line("/* Generated by ablat char from the extracted netlists; not edited by hand. */");
    text.open(&format!("library (\"ablat__{}\")", corner.liberty_stem()));
    text.line("technology (\"cmos\");");
    text.string("delay_model", "table_lookup");
    text.string("time_unit", "1ns");
    text.string("voltage_unit", "1V");
    text.string("current_unit", "1mA");
    text.string("leakage_power_unit", "1nW");
    text.line(&format!("capacitive_load_unit ({}, \"pf\");", printed(1.0, &place)?));
    text.string("pulling_resistance_unit", "1kohm");
    for (name, percent) in [
        ("input_threshold_pct_rise", 50.0),
        ("input_threshold_pct_fall", 50.0),
        ("output_threshold_pct_rise", 50.0),
        ("output_threshold_pct_fall", 50.0),
        ("slew_lower_threshold_pct_rise", 20.0),
        ("slew_lower_threshold_pct_fall", 20.0),
        ("slew_upper_threshold_pct_rise", 80.0),
        ("slew_upper_threshold_pct_fall", 80.0),
        ("slew_derate_from_library", 1.0),
    ] {
        text.number(name, percent, &place)?;
    }

    // Operating point
    text.number("nom_process", 1.0, &place)?;
    text.number("nom_voltage", corner.vdd, &place)?;
    text.number("nom_temperature", corner.temp, &place)?;
    text.open(&format!("operating_conditions (\"{}\")", corner.name));
    text.number("process", 1.0, &place)?;
    text.number("voltage", corner.vdd, &place)?;
    text.number("temperature", corner.temp, &place)?;
    text.close();
    text.string("default_operating_conditions", &corner.name);
    for (supply, voltage) in [("VPWR", corner.vdd), ("VPB", corner.vdd), ("VGND", 0.0), ("VNB", 0.0)] {
        text.line(&format!("voltage_map (\"{supply}\", {});", printed(voltage, &place)?));
    }
    let transition = covered_transition(library).ok_or_else(|| format!("liberty: {place}: no table"))?;
    text.number("default_max_transition", transition, &place)?;

    // Templates
    for template in &templates {
        text.body.push('\n');
        template.write(&mut text)?;
    }

    text.body.push_str(&cells.body);
    text.close();
    Ok(text.body)
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::char::model::{Corner, Leakage};
    use std::path::PathBuf;
    use std::process::Command;

    fn grid(slews: &[f64], loads: &[f64], base: f64) -> Table {
        let values =
            slews.iter().map(|slew| loads.iter().map(|load| base + 0.5 * slew + 4.0 * load).collect()).collect();
        Table { slews_ns: slews.to_vec(), loads_pf: loads.to_vec(), values }
    }

    fn arc(related_pin: &str, timing_type: TimingType, sense: Sense, slews: &[f64], loads: &[f64], base: f64) -> Arc {
        Arc {
            related_pin: related_pin.into(),
            timing_type,
            sense,
            when: None,
            cell_rise: Some(grid(slews, loads, base)),
            cell_fall: Some(grid(slews, loads, base + 0.01)),
            rise_transition: Some(grid(slews, loads, 0.02)),
            fall_transition: Some(grid(slews, loads, 0.015)),
            rise_energy: Some(grid(slews, loads, 0.004)),
            fall_energy: Some(grid(slews, loads, -0.0012)),
        }
    }

    /// Setup and hold of a data pin, the data transition adding to setup and taking from hold.
    fn constraints(related_pin: &str, setup: ConstraintType, hold: ConstraintType, slews: &[f64], base: f64) -> Vec<Constraint> {
        let table = |base: f64, sign: f64| ConstraintTable {
            data_slews_ns: slews.to_vec(),
            clock_slews_ns: slews.to_vec(),
            values: slews.iter().map(|data| slews.iter().map(|clock| base + sign * 0.3 * data - 0.1 * clock).collect()).collect(),
        };
        vec![
            Constraint { related_pin: related_pin.into(), timing_type: setup, rise: table(base, 1.0), fall: table(base + 0.02, 1.0) },
            Constraint { related_pin: related_pin.into(), timing_type: hold, rise: table(-base, -1.0), fall: table(0.03 - base, -1.0) },
        ]
    }

    fn input(name: &str, clock: bool, slews: &[f64]) -> InputPin {
        InputPin {
            name: name.into(),
            clock,
            rise_capacitance: 0.0021,
            fall_capacitance: 0.0019,
            max_transition: 1.5,
            energy: vec![
                PinEnergy {
                    when: None,
                    slews_ns: slews.to_vec(),
                    rise: slews.iter().map(|slew| 0.001 + 0.01 * slew).collect(),
                    fall: slews.iter().map(|slew| 0.0008 + 0.01 * slew).collect(),
                },
            ],
            constraints: Vec::new(),
            min_pulse_width_high: clock.then_some(0.12),
            min_pulse_width_low: clock.then_some(0.11),
        }
    }

    fn leakage(states: &[(&str, f64)]) -> Vec<Leakage> {
        states.iter().map(|(when, power_nw)| Leakage { when: (*when).into(), power_nw: *power_nw }).collect()
    }

    pub(crate) const SLEWS: [f64; 3] = [0.01, 0.1, 1.5];
    pub(crate) const LOADS: [f64; 4] = [0.0005, 0.005, 0.02, 0.1];

    /// One cell of each kind at tt_025, the buffer on a smaller grid.
    pub(crate) fn library() -> Library {
        let small_slews = [SLEWS[1], SLEWS[2]];
        let small_loads = [0.001, LOADS[2], 0.2];
        let flop = Cell {
            name: "ab_dfxtp_tspc_1".into(),
            kind: Kind::Flop { clock: "CLK".into(), data: "D".into(), output: "Q".into() },
            area_um2: 28.8576,
            inputs: vec![
                input("CLK", true, &SLEWS),
                InputPin {
                    constraints: constraints("CLK", ConstraintType::SetupRising, ConstraintType::HoldRising, &SLEWS, 0.05),
                    ..input("D", false, &SLEWS)
                },
            ],
            outputs: vec![OutputPin {
                name: "Q".into(),
                max_capacitance: 0.1,
                arcs: vec![arc("CLK", TimingType::RisingEdge, Sense::NonUnate, &SLEWS, &LOADS, 0.21)],
            }],
            leakage: leakage(&[("!D&!CLK", 0.41), ("!D&CLK", 0.52), ("D&!CLK", 0.47), ("D&CLK", 0.44)]),
        };
        let mut latch_data = arc("D", TimingType::Combinational, Sense::PositiveUnate, &SLEWS, &LOADS, 0.18);
        latch_data.when = Some("GATE".into());
        let latch = Cell {
            name: "ab_dlxtp_p_1".into(),
            kind: Kind::Latch { enable: "GATE".into(), data: "D".into(), output: "Q".into() },
            area_um2: 19.1808,
            inputs: vec![
                InputPin {
                    constraints: constraints("GATE", ConstraintType::SetupFalling, ConstraintType::HoldFalling, &SLEWS, 0.04),
                    ..input("D", false, &SLEWS)
                },
                InputPin { min_pulse_width_low: None, ..input("GATE", true, &SLEWS) },
            ],
            outputs: vec![OutputPin {
                name: "Q".into(),
                max_capacitance: 0.1,
                arcs: vec![latch_data, arc("GATE", TimingType::RisingEdge, Sense::NonUnate, &SLEWS, &LOADS, 0.24)],
            }],
            leakage: leakage(&[("!D&!GATE", 0.3), ("D&GATE", 0.35)]),
        };
        let pulse = Cell {
            name: "ab_pgen_1".into(),
            kind: Kind::Pulse { clock: "CLK".into(), output: "P".into() },
            area_um2: 12.7872,
            inputs: vec![input("CLK", true, &SLEWS)],
            outputs: vec![OutputPin {
                name: "P".into(),
                max_capacitance: 0.05,
                arcs: vec![
                    Arc {
                        cell_fall: None,
                        fall_transition: None,
                        ..arc("CLK", TimingType::Combinational, Sense::PositiveUnate, &SLEWS, &LOADS, 0.09)
                    },
                    Arc {
                        cell_rise: None,
                        rise_transition: None,
                        rise_energy: None,
                        fall_energy: None,
                        ..arc("CLK", TimingType::Combinational, Sense::NegativeUnate, &SLEWS, &LOADS, 0.235)
                    },
                ],
            }],
            leakage: leakage(&[("!CLK", 0.2), ("CLK", 0.25)]),
        };
        let buffer = Cell {
            name: "ab_buf_1".into(),
            kind: Kind::Buffer { input: "A".into(), output: "X".into() },
            area_um2: 6.3936,
            inputs: vec![input("A", false, &small_slews)],
            outputs: vec![OutputPin {
                name: "X".into(),
                max_capacitance: 0.2,
                arcs: vec![arc("A", TimingType::Combinational, Sense::PositiveUnate, &small_slews, &small_loads, 0.07)],
            }],
            leakage: leakage(&[("!A", 0.15), ("A", 0.12)]),
        };
        Library {
            name: "ablat".into(),
            corner: Corner { name: "tt_025".into(), process: "tt".into(), vdd: 1.8, temp: 25.0 },
            cells: vec![flop, latch, pulse, buffer],
        }
    }

    /// The body of the first group `head (...) {` after `from`, up to its closing brace.
    pub(crate) fn group<'a>(text: &'a str, from: &str, head: &str) -> &'a str {
        let start = text.find(from).unwrap_or_else(|| panic!("no {from}"));
        let open = start + text[start..].find(head).unwrap_or_else(|| panic!("no {head} after {from}"));
        let body = open + text[open..].find('{').unwrap() + 1;
        let mut depth = 1;
        for (offset, character) in text[body..].char_indices() {
            match character {
                '{' => depth += 1,
                '}' => depth -= 1,
                _ => {}
            }
            if depth == 0 {
                return &text[body..body + offset];
            }
        }
        panic!("{head} after {from} is not closed");
    }

    /// The number of `name : value;` in a group body.
    pub(crate) fn attribute(body: &str, name: &str) -> f64 {
        let line = body
            .lines()
            .map(str::trim)
            .find(|line| line.starts_with(&format!("{name} :")))
            .unwrap_or_else(|| panic!("no {name}"));
        line[name.len() + 2..].trim_end_matches(';').trim().parse().unwrap()
    }

    /// The rows of `values (...)` in a table group body.
    pub(crate) fn values(body: &str) -> Vec<Vec<f64>> {
        let start = body.find("values (").unwrap() + "values (".len();
        let end = start + body[start..].find(");").unwrap();
        body[start..end]
            .split('"')
            .skip(1)
            .step_by(2)
            .map(|row| row.split(',').map(|value| value.trim().parse().unwrap()).collect())
            .collect()
    }

    /// A folder of one test's files, removed when the test ends.
    pub(crate) struct Scratch(PathBuf);

    impl Scratch {
        pub(crate) fn new(test: &str) -> Scratch {
            let folder = std::env::temp_dir().join(format!("ablat_char_{test}_{}", std::process::id()));
            std::fs::create_dir_all(&folder).unwrap();
            Scratch(folder)
        }

        pub(crate) fn path(&self, name: &str) -> PathBuf {
            self.0.join(name)
        }
    }

    impl Drop for Scratch {
        fn drop(&mut self) {
            let _ = std::fs::remove_dir_all(&self.0);
        }
    }

    fn refused(library: &Library, words: &[&str]) {
        let error = write(library).expect_err("a flawed library was written");
        assert!(!error.contains('\n'), "{error}");
        for word in words {
            assert!(error.contains(word), "{error} does not name {word}");
        }
    }

    // Number format

    #[test]
    fn numbers_keep_six_significant_digits() {
        assert_eq!(number(1.8).unwrap(), "1.80000");
        assert_eq!(number(25.0).unwrap(), "25.0000");
        assert_eq!(number(0.0).unwrap(), "0.00000");
        assert_eq!(number(-0.0).unwrap(), "0.00000");
        assert_eq!(number(123456.0).unwrap(), "123456");
        assert_eq!(number(1234567.0).unwrap(), "1234570");
        assert_eq!(number(0.00012345678).unwrap(), "0.000123457");
        assert_eq!(number(-0.0012).unwrap(), "-0.00120000");
        assert_eq!(number(9.9999996).unwrap(), "10.0000");
        assert_eq!(number(0.0000099999996).unwrap(), "0.0000100000");
        assert_eq!(number(999.9996).unwrap(), "1000.00");
    }

    #[test]
    fn numbers_read_back_within_half_a_unit_of_the_sixth_digit() {
        let mut value = 1.0e-6_f64;
        while value <= 1.0e3 {
            for sample in [value, -value, value * 1.234567891, value * 9.87654321] {
                let text = number(sample).unwrap();
                let read: f64 = text.parse().unwrap();
                assert!((read - sample).abs() <= 5.0e-6 * sample.abs(), "{sample} printed as {text}");
                let digits = text.trim_start_matches(['-', '0', '.']).chars().filter(char::is_ascii_digit).count();
                assert_eq!(digits, SIGNIFICANT_DIGITS, "{sample} printed as {text}");
            }
            value *= 1.7;
        }
    }

    #[test]
    fn non_finite_numbers_have_no_text() {
        assert_eq!(number(f64::NAN), None);
        assert_eq!(number(f64::INFINITY), None);
        assert_eq!(number(f64::NEG_INFINITY), None);
    }

    // Library

    #[test]
    fn first_line_says_generated() {
        let text = write(&library()).unwrap();
        assert_eq!(
            text.lines().next().unwrap(),
            "/* Generated by ablat char from the extracted netlists; not edited by hand. */"
        );
        assert_eq!(text.lines().nth(1).unwrap(), "library (\"ablat__tt_025C_1v80\") {");
    }

    #[test]
    fn same_library_gives_same_bytes() {
        assert_eq!(write(&library()).unwrap().into_bytes(), write(&library()).unwrap().into_bytes());
    }

    #[test]
    fn table_value_reads_back() {
        let library = library();
        let text = write(&library).unwrap();
        let flop = group(&text, "cell (\"ab_dfxtp_tspc_1\")", "pin (\"Q\")");
        let rise = values(group(flop, "timing ()", "cell_rise ("));
        let expected = &library.cells[0].outputs[0].arcs[0].cell_rise.as_ref().unwrap().values;
        for (row, expected_row) in rise.iter().zip(expected) {
            for (value, expected) in row.iter().zip(expected_row) {
                assert!((value - expected).abs() <= 5.0e-6 * expected.abs(), "{value} against {expected}");
            }
        }
        assert_eq!(rise.len(), 3);
        assert_eq!(rise[0].len(), 4);
    }

    #[test]
    fn negative_energy_is_printed_as_measured() {
        let mut library = library();
        library.cells[0].outputs[0].arcs[0].fall_energy.as_mut().unwrap().values[0][0] = -0.00123456;
        let text = write(&library).unwrap();
        let output = group(&text, "cell (\"ab_dfxtp_tspc_1\")", "pin (\"Q\")");
        let energy = group(output, "internal_power ()", "fall_power (");
        assert!(energy.contains("values (\"-0.00123456, "), "{energy}");
        assert_eq!(values(energy)[0][0], -0.00123456);
    }

    #[test]
    fn every_kind_has_its_state_and_function() {
        let text = write(&library()).unwrap();
        let flop = group(&text, "cell (\"ab_dfxtp_tspc_1\")", "ff (\"IQ\",\"IQN\")");
        assert!(flop.contains("clocked_on : \"CLK\";") && flop.contains("next_state : \"D\";"), "{flop}");
        let latch = group(&text, "cell (\"ab_dlxtp_p_1\")", "latch (\"IQ\",\"IQN\")");
        assert!(latch.contains("enable : \"GATE\";") && latch.contains("data_in : \"D\";"), "{latch}");
        assert!(group(&text, "cell (\"ab_dlxtp_p_1\")", "pin (\"Q\")").contains("function : \"IQ\";"));
        assert!(group(&text, "cell (\"ab_buf_1\")", "pin (\"X\")").contains("function : \"A\";"));

        let pulse = group(&text, "cell (\"ab_pgen_1\")", "pin (\"P\")");
        assert!(!pulse.contains("function") && pulse.contains("pulse_clock : \"rise_triggered_high_pulse\";"), "{pulse}");
        assert_eq!(pulse.matches("internal_power ()").count(), 1, "{pulse}");
        let energy = &pulse[pulse.find("internal_power ()").unwrap()..];
        assert!(energy.contains("rise_power") && energy.contains("fall_power"), "{energy}");
        let rising = &pulse[pulse.find("timing_sense : \"positive_unate\"").unwrap()..];
        let rising = &rising[..rising.find("timing ()").unwrap()];
        assert!(rising.contains("cell_rise") && rising.contains("rise_transition"), "{rising}");
        assert!(!rising.contains("cell_fall") && !rising.contains("fall_transition"), "{rising}");
        let falling = &pulse[pulse.find("timing_sense : \"negative_unate\"").unwrap()..];
        let falling = &falling[..falling.find("internal_power").unwrap()];
        assert!(falling.contains("cell_fall") && falling.contains("fall_transition"), "{falling}");
        assert!(!falling.contains("cell_rise") && !falling.contains("rise_transition"), "{falling}");
        assert!(group(&text, "cell (\"ab_pgen_1\")", "pin (\"CLK\")").contains("clock : \"true\";"));
        assert!(!group(&text, "cell (\"ab_dfxtp_tspc_1\")", "pin (\"D\")").contains("clock"));
    }

    #[test]
    fn latch_arc_carries_its_when() {
        let text = write(&library()).unwrap();
        let output = group(&text, "cell (\"ab_dlxtp_p_1\")", "pin (\"Q\")");
        let data = group(output, "timing ()", "");
        assert!(data.contains("related_pin : \"D\";"), "{data}");
        assert!(data.contains("timing_type : \"combinational\";"), "{data}");
        assert!(data.contains("timing_sense : \"positive_unate\";"), "{data}");
        assert!(data.contains("when : \"GATE\";"), "{data}");
    }

    #[test]
    fn templates_cover_every_shape() {
        let text = write(&library()).unwrap();
        for name in [
            "lu_table_template (\"delay_template3x4\")",
            "lu_table_template (\"delay_template2x3\")",
            "power_lut_template (\"power_template3x4\")",
            "power_lut_template (\"power_template2x3\")",
            "power_lut_template (\"power_template3\")",
            "power_lut_template (\"power_template2\")",
            "lu_table_template (\"constraint_template3x3\")",
        ] {
            assert_eq!(text.matches(name).count(), 1, "{name}");
        }
        let heads = text.lines().filter(|line| line.contains("_template (\"") && line.ends_with('{')).count();
        assert_eq!(heads, 7);
        let constraint = group(&text, "lu_table_template (\"constraint_template3x3\")", "");
        assert!(constraint.contains("variable_1 : \"constrained_pin_transition\";"), "{constraint}");
        assert!(constraint.contains("variable_2 : \"related_pin_transition\";"), "{constraint}");
    }

    #[test]
    fn capacitance_is_the_greater_of_rise_and_fall() {
        for (rise, fall) in [(0.0031, 0.0027), (0.0027, 0.0031)] {
            let mut library = library();
            library.cells[0].inputs[1].rise_capacitance = rise;
            library.cells[0].inputs[1].fall_capacitance = fall;
            let text = write(&library).unwrap();
            let pin = group(&text, "cell (\"ab_dfxtp_tspc_1\")", "pin (\"D\")");
            assert_eq!(attribute(pin, "capacitance"), 0.0031, "rise {rise}, fall {fall}");
            assert_eq!(attribute(pin, "rise_capacitance"), rise);
            assert_eq!(attribute(pin, "fall_capacitance"), fall);
        }
    }

    #[test]
    fn cell_leakage_is_the_mean_of_the_states() {
        for states in [[0.9, 0.3, 0.6], [0.3, 0.6, 0.9], [0.6, 0.9, 0.3]] {
            let mut library = library();
            library.cells[3].leakage = leakage(&[("!A", states[0]), ("A", states[1]), ("A&!A", states[2])]);
            let text = write(&library).unwrap();
            let cell = &text[text.find("cell (\"ab_buf_1\")").unwrap()..];
            assert_eq!(attribute(cell, "cell_leakage_power"), 0.6, "{states:?}");
        }
    }

    #[test]
    fn default_max_transition_is_the_greatest_transition_of_any_table() {
        for order in [[0, 3], [3, 0]] {
            let full = library();
            let mut library = library();
            library.cells = order.iter().map(|index| full.cells[*index].clone()).collect();
            let buffer = library.cells.iter_mut().find(|cell| cell.name == "ab_buf_1").unwrap();
            buffer.inputs[0].energy[0].slews_ns = vec![0.02, 2.5];
            buffer.inputs[0].energy[0].rise.truncate(2);
            buffer.inputs[0].energy[0].fall.truncate(2);
            let text = write(&library).unwrap();
            assert_eq!(attribute(&text, "default_max_transition"), 2.5, "{order:?}");
        }
    }

    #[test]
    fn pin_energy_in_each_state_is_its_own_group() {
        let mut library = library();
        let mut low = library.cells[0].inputs[0].energy[0].clone();
        low.when = Some("!D".into());
        low.rise[0] = 0.0123;
        library.cells[0].inputs[0].energy[0].when = Some("D".into());
        library.cells[0].inputs[0].energy.push(low);
        let text = write(&library).unwrap();
        let pin = group(&text, "cell (\"ab_dfxtp_tspc_1\")", "pin (\"CLK\")");
        assert_eq!(pin.matches("internal_power ()").count(), 2, "{pin}");
        assert!(pin.contains("when : \"D\";") && pin.contains("when : \"!D\";"), "{pin}");
        assert!(pin.contains("values (\"0.0123000, "), "{pin}");
    }

    #[test]
    fn operating_point_follows_the_corner() {
        let mut library = library();
        library.corner = Corner { name: "ss_n40".into(), process: "ss".into(), vdd: 1.6, temp: -40.0 };
        let text = write(&library).unwrap();
        assert!(text.contains("library (\"ablat__ss_n40C_1v60\")"));
        assert!(text.contains("default_operating_conditions : \"ss_n40\";"));
        let conditions = group(&text, "library", "operating_conditions (\"ss_n40\")");
        assert_eq!(attribute(conditions, "voltage"), 1.6);
        assert_eq!(attribute(conditions, "temperature"), -40.0);
        assert_eq!(attribute(&text, "nom_voltage"), 1.6);
        assert!(text.contains("voltage_map (\"VPB\", 1.60000);"));
        assert!(text.contains("voltage_map (\"VNB\", 0.00000);"));
    }

    // Refusals

    #[test]
    fn ragged_table_is_refused() {
        let mut library = library();
        library.cells[0].outputs[0].arcs[0].cell_fall.as_mut().unwrap().values[1].pop();
        refused(&library, &["ab_dfxtp_tspc_1", "cell_fall", "row 2"]);

        let mut library = self::library();
        library.cells[0].outputs[0].arcs[0].rise_transition.as_mut().unwrap().values.pop();
        refused(&library, &["ab_dfxtp_tspc_1", "rise_transition", "2 rows"]);

        let mut library = self::library();
        library.cells[0].outputs[0].arcs[0].rise_energy.as_mut().unwrap().values[0].push(0.1);
        refused(&library, &["ab_dfxtp_tspc_1", "rise_power", "row 1"]);
    }

    #[test]
    fn short_input_energy_is_refused() {
        let mut library = library();
        library.cells[1].inputs[0].energy[0].fall.pop();
        refused(&library, &["ab_dlxtp_p_1", "pin D", "fall_power"]);
    }

    #[test]
    fn non_finite_value_is_refused() {
        let mut library = library();
        library.cells[2].outputs[0].arcs[0].fall_energy.as_mut().unwrap().values[2][3] = f64::NAN;
        refused(&library, &["ab_pgen_1", "fall_power", "NaN"]);

        let mut library = self::library();
        library.cells[0].outputs[0].arcs[0].cell_rise.as_mut().unwrap().values[0][0] = f64::INFINITY;
        refused(&library, &["ab_dfxtp_tspc_1", "cell_rise", "inf"]);

        let mut library = self::library();
        library.cells[0].inputs[0].fall_capacitance = f64::NAN;
        refused(&library, &["ab_dfxtp_tspc_1", "pin CLK", "fall_capacitance"]);

        let mut library = self::library();
        library.cells[3].leakage[1].power_nw = f64::NAN;
        refused(&library, &["ab_buf_1", "leakage"]);

        let mut library = self::library();
        library.corner.vdd = f64::NAN;
        refused(&library, &["tt_025", "nom_voltage"]);
    }

    #[test]
    fn index_that_does_not_increase_is_refused() {
        let mut library = library();
        library.cells[0].outputs[0].arcs[0].cell_rise.as_mut().unwrap().loads_pf[2] =
            library.cells[0].outputs[0].arcs[0].cell_rise.as_mut().unwrap().loads_pf[1];
        refused(&library, &["ab_dfxtp_tspc_1", "cell_rise", "index_2"]);

        let mut library = self::library();
        library.cells[3].outputs[0].arcs[0].fall_transition.as_mut().unwrap().slews_ns = vec![1.5, 0.02];
        refused(&library, &["ab_buf_1", "fall_transition", "index_1"]);

        let mut library = self::library();
        library.cells[0].inputs[1].energy[0].slews_ns[1] = f64::NAN;
        refused(&library, &["ab_dfxtp_tspc_1", "pin D", "index_1"]);

        let mut library = self::library();
        let table = library.cells[3].outputs[0].arcs[0].cell_rise.as_mut().unwrap();
        table.loads_pf.clear();
        table.values = vec![vec![], vec![]];
        refused(&library, &["ab_buf_1", "cell_rise", "empty"]);
    }

    #[test]
    fn index_that_just_increases_is_written() {
        let mut library = library();
        let table = library.cells[0].outputs[0].arcs[0].cell_rise.as_mut().unwrap();
        table.loads_pf[2] = table.loads_pf[1] + 1.0e-9;
        assert!(write(&library).is_ok());
    }

    #[test]
    fn cell_without_leakage_is_refused() {
        let mut library = library();
        library.cells[1].leakage.clear();
        refused(&library, &["ab_dlxtp_p_1", "leakage"]);
    }

    #[test]
    fn pins_that_do_not_match_the_kind_are_refused() {
        let mut library = library();
        library.cells[0].kind = Kind::Flop { clock: "CK".into(), data: "D".into(), output: "Q".into() };
        refused(&library, &["ab_dfxtp_tspc_1", "CK"]);

        let mut library = self::library();
        library.cells[3].kind = Kind::Buffer { input: "A".into(), output: "Y".into() };
        refused(&library, &["ab_buf_1", "outputs [X]", "Y"]);

        let mut library = self::library();
        let again = library.cells[0].outputs[0].clone();
        library.cells[0].outputs.push(again);
        refused(&library, &["ab_dfxtp_tspc_1", "outputs [Q, Q]"]);

        let mut library = self::library();
        library.cells[1].outputs[0].arcs[1].related_pin = "G".into();
        refused(&library, &["ab_dlxtp_p_1", "arc from G"]);
    }

    #[test]
    fn empty_or_doubled_library_is_refused() {
        let mut library = library();
        library.cells.clear();
        refused(&library, &["tt_025", "no cell"]);

        let mut library = self::library();
        let again = library.cells[2].clone();
        library.cells.push(again);
        refused(&library, &["ab_pgen_1", "twice"]);
    }

    // Readers

    fn run(program: &str, arguments: &[&str]) -> String {
        let output = Command::new(program)
            .args(arguments)
            .output()
            .unwrap_or_else(|error| panic!("{program} must be on PATH for this test: {error}"));
        let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
        assert!(output.status.success(), "{program} failed:\n{text}");
        text
    }

    #[test]
    fn opensta_reads_the_library_without_warning() {
        let scratch = Scratch::new("sta");
        let liberty = scratch.path("sta.lib");
        std::fs::write(&liberty, write(&library()).unwrap()).unwrap();
        let script = scratch.path("sta.tcl");
        std::fs::write(
            &script,
            format!(
                "read_liberty {}\nputs \"cells [llength [get_lib_cells ablat__tt_025C_1v80/*]]\"\n\
                 foreach cell {{ab_dfxtp_tspc_1 ab_dlxtp_p_1 ab_pgen_1 ab_buf_1}} {{\n\
                 report_lib_cell ablat__tt_025C_1v80/$cell\n\
                 }}\n",
                liberty.display()
            ),
        )
        .unwrap();
        let text = run("sta", &["-no_init", "-no_splash", "-exit", script.to_str().unwrap()]);
        assert!(!text.contains("Warning") && !text.contains("Error"), "{text}");
        assert!(text.contains("cells 4"), "{text}");
        for arc in ["Reg Clk to Q", "Latch D to Q", "when GATE", "Latch En to Q", "combinational"] {
            assert!(text.contains(arc), "{arc} missing:\n{text}");
        }
        let pulse = &text[text.find("Cell ab_pgen_1").unwrap()..text.find("Cell ab_buf_1").unwrap()];
        assert!(pulse.contains("CLK -> P\n  combinational\n  ^ -> ^\n CLK -> P\n  combinational\n  ^ -> v"), "{pulse}");
    }

    #[test]
    fn opensta_reports_a_garbled_library() {
        let scratch = Scratch::new("sta_garbled");
        let liberty = scratch.path("sta.lib");
        let text = write(&library()).unwrap();
        std::fs::write(&liberty, text.replace("cell (\"ab_buf_1\") {", "cell (\"ab_buf_1\") {{")).unwrap();
        let script = scratch.path("sta.tcl");
        std::fs::write(&script, format!("read_liberty {}\n", liberty.display())).unwrap();
        let output = Command::new("sta")
            .args(["-no_init", "-no_splash", "-exit", script.to_str().unwrap()])
            .output()
            .expect("sta must be on PATH for this test");
        let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
        assert!(text.contains("Error") || !output.status.success(), "{text}");
    }

    #[test]
    fn yosys_reads_the_library() {
        let scratch = Scratch::new("yosys");
        let liberty = scratch.path("yosys.lib");
        std::fs::write(&liberty, write(&library()).unwrap()).unwrap();
        let text = run("yosys", &["-p", &format!("read_liberty -lib {}", liberty.display())]);
        assert!(!text.contains("Warning") && !text.contains("ERROR"), "{text}");
        assert!(text.contains("Imported 4 cell types from liberty file."), "{text}");
    }
}
