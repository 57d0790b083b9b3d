//! Verilog view of one cell, with the specify delays and limits of its
//! Liberty at one input transition and load.

use super::liberty::{number, timing_type};
use super::model::{Arc, Cell, ConstraintTable, ConstraintType, Kind, Sense, Table, TimingType};

struct Point<'a> {
    cell: &'a Cell,
    slew_ns: f64,
    load_pf: f64,
}

impl Point<'_> {
    fn error(&self, text: String) -> String {
        format!("verilog: cell {}: {text}", self.cell.name)
    }

    /// The one arc of `from` into the output with this timing type.
    fn arc(&self, output: &str, from: &str, kind: TimingType) -> Result<&Arc, String> {
        let arcs: Vec<&Arc> =
            self.cell.outputs[0].arcs.iter().filter(|arc| arc.related_pin == from && arc.timing_type == kind).collect();
        match arcs[..] {
            [arc] => Ok(arc),
            _ => {
                Err(self.error(format!("{} {} arcs from {from} to {output}, not one", arcs.len(), timing_type(&kind))))
            }
        }
    }

    /// The one combinational arc of `from` into the output with this sense.
    fn sensed(&self, from: &str, sense: Sense) -> Result<&Arc, String> {
        let arcs: Vec<&Arc> = self.cell.outputs[0]
            .arcs
            .iter()
            .filter(|arc| arc.related_pin == from && arc.timing_type == TimingType::Combinational && arc.sense == sense)
            .collect();
        match arcs[..] {
            [arc] => Ok(arc),
            _ => Err(self.error(format!("{} {sense:?} arcs from {from}, not one", arcs.len()))),
        }
    }

    fn table<'t>(&self, table: &'t Option<Table>, name: &str, from: &str) -> Result<&'t Table, String> {
        table.as_ref().ok_or_else(|| self.error(format!("the arc from {from} has no {name}")))
    }

    fn entry(&self, table: &Table, name: &str, from: &str) -> Result<String, String> {
        let row = table.slews_ns.iter().position(|slew| *slew == self.slew_ns);
        let column = table.loads_pf.iter().position(|load| *load == self.load_pf);
        let (Some(row), Some(column)) = (row, column) else {
            return Err(self.error(format!(
                "{name} from {from} has no entry at {} ns and {} pF, which must be points of its index",
                self.slew_ns, self.load_pf
            )));
        };
        let value = table.values.get(row).and_then(|values| values.get(column)).copied();
        value.and_then(number).ok_or_else(|| {
            self.error(format!("{name} from {from} has no finite entry in row {}, column {}", row + 1, column + 1))
        })
    }

    /// `(rise, fall)` of one arc at the point.
    fn delays(&self, arc: &Arc) -> Result<String, String> {
        let from = &arc.related_pin;
        let rise = self.entry(self.table(&arc.cell_rise, "cell_rise", from)?, "cell_rise", from)?;
        let fall = self.entry(self.table(&arc.cell_fall, "cell_fall", from)?, "cell_fall", from)?;
        Ok(format!("({rise}, {fall})"))
    }

    /// A setup or hold entry with both the data and the related transition at the point.
    fn limit(&self, table: &ConstraintTable, name: &str) -> Result<String, String> {
        let row = table.data_slews_ns.iter().position(|slew| *slew == self.slew_ns);
        let column = table.clock_slews_ns.iter().position(|slew| *slew == self.slew_ns);
        let (Some(row), Some(column)) = (row, column) else {
            return Err(self.error(format!("{name} has no entry at {} ns, which must be a point of both its indexes", self.slew_ns)));
        };
        let value = table.values.get(row).and_then(|values| values.get(column)).copied();
        value.and_then(number).ok_or_else(|| self.error(format!("{name} has no finite entry in row {}, column {}", row + 1, column + 1)))
    }

    /// `$setuphold` of the data pin against the related edge, one line for each data edge.
    fn setuphold(&self, data: &str, related: &str, setup: ConstraintType, hold: ConstraintType) -> Result<Vec<String>, String> {
        let pin = self.cell.inputs.iter().find(|pin| pin.name == data).ok_or_else(|| self.error(format!("no input {data}")))?;
        let find = |kind: ConstraintType| {
            let found: Vec<_> = pin.constraints.iter().filter(|group| group.timing_type == kind && group.related_pin == related).collect();
            match found[..] {
                [group] => Ok(group),
                _ => Err(self.error(format!("{} {kind:?} groups of {data} to {related}, not one", found.len()))),
            }
        };
        let (setup, hold) = (find(setup)?, find(hold)?);
        let edge = if matches!(setup.timing_type, ConstraintType::SetupRising) { "posedge" } else { "negedge" };
        let mut lines = Vec::new();
        for (data_edge, setup_table, hold_table, name) in
            [("posedge", &setup.rise, &hold.rise, "rise_constraint"), ("negedge", &setup.fall, &hold.fall, "fall_constraint")]
        {
            let setup_value = self.limit(setup_table, &format!("setup {name} of {data}"))?;
            let hold_value = self.limit(hold_table, &format!("hold {name} of {data}"))?;
            lines.push(format!("$setuphold({edge} {related}, {data_edge} {data}, {setup_value}, {hold_value});"));
        }
        Ok(lines)
    }

    /// `$width` of each level of the pin that has a least width.
    fn widths(&self, name: &str) -> Result<Vec<String>, String> {
        let pin = self.cell.inputs.iter().find(|pin| pin.name == name).ok_or_else(|| self.error(format!("no input {name}")))?;
        let mut lines = Vec::new();
        for (edge, width) in [("posedge", pin.min_pulse_width_high), ("negedge", pin.min_pulse_width_low)] {
            if let Some(width) = width {
                let width = number(width).filter(|_| width > 0.0).ok_or_else(|| self.error(format!("{name} least width {width} ns")))?;
                lines.push(format!("$width({edge} {name}, {width});"));
            }
        }
        if lines.is_empty() {
            return Err(self.error(format!("{name} has no least pulse width")));
        }
        Ok(lines)
    }
}

pub fn write(cell: &Cell, source: &str, slew_ns: f64, load_pf: f64) -> Result<String, String> {
    let point = Point { cell, slew_ns, load_pf };
    cell.check_pins().map_err(|error| format!("verilog: {error}"))?;
    let mut text = format!("// Generated by ablat char from {source}; not edited by hand.\n");

    // Behaviour and paths
    let (behaviour, paths) = match &cell.kind {
        Kind::Flop { clock, data, output } => {
            let arc = point.arc(output, clock, TimingType::RisingEdge)?;
            let behaviour = format!("    always @(posedge {clock})\n        {output} <= {data};\n");
            let mut paths = vec![format!("(posedge {clock} => ({output} +: {data})) = {};", point.delays(arc)?)];
            paths.extend(point.setuphold(data, clock, ConstraintType::SetupRising, ConstraintType::HoldRising)?);
            paths.extend(point.widths(clock)?);
            (behaviour, paths)
        }
        Kind::Latch { enable, data, output } => {
            let transparent = point.arc(output, data, TimingType::Combinational)?;
            let opening = point.arc(output, enable, TimingType::RisingEdge)?;
            let behaviour =
                format!("    always @({enable} or {data})\n        if ({enable})\n            {output} <= {data};\n");
            let mut paths = vec![
                format!("({data} => {output}) = {};", point.delays(transparent)?),
                format!("(posedge {enable} => ({output} +: {data})) = {};", point.delays(opening)?),
            ];
            paths.extend(point.setuphold(data, enable, ConstraintType::SetupFalling, ConstraintType::HoldFalling)?);
            paths.extend(point.widths(enable)?);
            (behaviour, paths)
        }
        Kind::Buffer { input, output } => {
            let arc = point.arc(output, input, TimingType::Combinational)?;
            let behaviour = format!("    assign {output} = {input};\n");
            let paths = vec![format!("({input} => {output}) = {};", point.delays(arc)?)];
            (behaviour, paths)
        }
        Kind::Pulse { clock, output } => {
            // Both edges of the pulse follow the clock's rise, so the path is
            // edge-sensitive: a plain path would time the fall from the clock's fall.
            let rising = point.sensed(clock, Sense::PositiveUnate)?;
            let falling = point.sensed(clock, Sense::NegativeUnate)?;
            let rise = point.entry(point.table(&rising.cell_rise, "cell_rise", clock)?, "cell_rise", clock)?;
            let fall = point.entry(point.table(&falling.cell_fall, "cell_fall", clock)?, "cell_fall", clock)?;
            if fall.parse::<f64>().ok() <= rise.parse::<f64>().ok() {
                return Err(point.error(format!("{output} falls at {fall} ns, not after it rises at {rise} ns")));
            }
            let behaviour = format!(
                "    initial\n        {output} = 1'b0;\n\n    always @(posedge {clock}) begin\n        {output} <= #{rise} 1'b1;\n        {output} <= #{fall} 1'b0;\n    end\n"
            );
            let mut paths = vec![format!("(posedge {clock} => ({output} +: 1'b1)) = ({rise}, {fall});")];
            paths.extend(point.widths(clock)?);
            (behaviour, paths)
        }
    };

    let printed = |value: f64| number(value).ok_or_else(|| point.error(format!("point {value}")));
    text.push_str(&format!(
        "// Delays and limits are the Liberty's tables at an input transition of {} ns and a load of {} pF.\n",
        printed(slew_ns)?,
        printed(load_pf)?
    ));
    text.push_str("`timescale 1ns/1ps\n\n");

    // Ports
    let names: Vec<&str> = cell
        .inputs
        .iter()
        .map(|pin| pin.name.as_str())
        .chain(cell.outputs.iter().map(|pin| pin.name.as_str()))
        .collect();
    text.push_str(&format!("module {} ({});\n", cell.name, names.join(", ")));
    for pin in &cell.inputs {
        text.push_str(&format!("    input {};\n", pin.name));
    }
    let register = if matches!(cell.kind, Kind::Buffer { .. }) { "" } else { "reg " };
    text.push_str(&format!("    output {register}{};\n", cell.kind.output()));
    text.push('\n');
    text.push_str(&behaviour);

    if !paths.is_empty() {
        text.push_str("\n    specify\n");
        for path in paths {
            text.push_str(&format!("        {path}\n"));
        }
        text.push_str("    endspecify\n");
    }
    text.push_str("endmodule\n");
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::char::liberty;
    use crate::char::liberty::tests::{group, library, values, Scratch, LOADS, SLEWS};
    use std::path::PathBuf;
    use std::process::Command;

    const SOURCE: &str = "lib/ablat__tt_025C_1v80.lib";

    fn views() -> Vec<(String, String)> {
        library()
            .cells
            .iter()
            .map(|cell| (cell.name.clone(), write(cell, SOURCE, SLEWS[1], LOADS[2]).unwrap()))
            .collect()
    }

    fn iverilog(files: &[PathBuf], output: &PathBuf) -> String {
        let result = Command::new("iverilog")
            .arg("-gspecify")
            .arg("-o")
            .arg(output)
            .args(files)
            .output()
            .expect("iverilog must be on PATH for this test");
        let text = format!("{}{}", String::from_utf8_lossy(&result.stdout), String::from_utf8_lossy(&result.stderr));
        assert!(result.status.success(), "iverilog failed:\n{text}");
        text
    }

    fn refused(result: Result<String, String>, words: &[&str]) {
        let error = result.expect_err("a flawed cell was written");
        assert!(!error.contains('\n'), "{error}");
        for word in words {
            assert!(error.contains(word), "{error} does not name {word}");
        }
    }

    #[test]
    fn first_lines_name_the_source_and_the_point() {
        for (name, text) in views() {
            let mut lines = text.lines();
            assert_eq!(
                lines.next().unwrap(),
                "// Generated by ablat char from lib/ablat__tt_025C_1v80.lib; not edited by hand.",
                "{name}"
            );
            let point = lines.next().unwrap();
            assert!(point.contains("0.100000 ns") && point.contains("0.0200000 pF"), "{name}: {point}");
            assert_eq!(lines.next().unwrap(), "`timescale 1ns/1ps");
        }
    }

    #[test]
    fn ports_are_the_signal_pins() {
        for (name, text) in views() {
            assert!(!text.contains("VPWR") && !text.contains("VGND"), "{name}");
        }
        let flop = &views()[0].1;
        assert!(flop.contains("module ab_dfxtp_tspc_1 (CLK, D, Q);"), "{flop}");
        assert!(flop.contains("output reg Q;"), "{flop}");
        assert!(flop.contains("always @(posedge CLK)\n        Q <= D;"), "{flop}");
        let buffer = &views()[3].1;
        assert!(buffer.contains("assign X = A;") && buffer.contains("(A => X) = ("), "{buffer}");
    }

    #[test]
    fn latch_uses_the_pin_names_of_its_kind() {
        let mut cell = library().cells[1].clone();
        cell.kind = Kind::Latch { enable: "EN".into(), data: "DIN".into(), output: "QL".into() };
        cell.inputs[0].name = "DIN".into();
        cell.inputs[1].name = "EN".into();
        cell.outputs[0].name = "QL".into();
        cell.outputs[0].arcs[0].related_pin = "DIN".into();
        cell.outputs[0].arcs[1].related_pin = "EN".into();
        for constraint in &mut cell.inputs[0].constraints {
            constraint.related_pin = "EN".into();
        }
        let text = write(&cell, SOURCE, SLEWS[0], LOADS[0]).unwrap();
        assert!(text.contains("module ab_dlxtp_p_1 (DIN, EN, QL);"), "{text}");
        assert!(text.contains("always @(EN or DIN)\n        if (EN)\n            QL <= DIN;"), "{text}");
        assert!(text.contains("(DIN => QL) = (0.187000, 0.197000);"), "{text}");
        assert!(text.contains("(posedge EN => (QL +: DIN)) = (0.247000, 0.257000);"), "{text}");
    }

    #[test]
    fn specify_delay_is_the_liberty_entry() {
        let library = library();
        let liberty = liberty::write(&library).unwrap();
        let verilog = write(&library.cells[0], SOURCE, SLEWS[1], LOADS[2]).unwrap();

        let output = group(&liberty, "cell (\"ab_dfxtp_tspc_1\")", "pin (\"Q\")");
        let timing = group(output, "timing ()", "");
        let rise = values(group(timing, "", "cell_rise ("))[1][2];
        let fall = values(group(timing, "", "cell_fall ("))[1][2];

        let path = verilog.lines().find(|line| line.contains("(posedge CLK => (Q +: D))")).unwrap();
        let delays = &path[path.find("= (").unwrap() + 3..path.rfind(");").unwrap()];
        let delays: Vec<f64> = delays.split(',').map(|value| value.trim().parse().unwrap()).collect();
        assert_eq!(delays, vec![rise, fall], "{path}");
        assert_ne!(rise, fall);
    }

    #[test]
    fn point_off_the_index_is_refused() {
        let cell = &library().cells[0];
        refused(write(cell, SOURCE, 0.05, LOADS[2]), &["ab_dfxtp_tspc_1", "cell_rise", "0.05 ns"]);
        refused(write(cell, SOURCE, SLEWS[1], 0.03), &["ab_dfxtp_tspc_1", "0.03 pF"]);
        let next = f64::from_bits(LOADS[2].to_bits() + 1);
        refused(write(cell, SOURCE, SLEWS[1], next), &["ab_dfxtp_tspc_1"]);
    }

    #[test]
    fn ragged_or_missing_entry_is_refused() {
        let mut cell = library().cells[0].clone();
        cell.outputs[0].arcs[0].cell_fall.as_mut().unwrap().values[1].truncate(2);
        refused(write(&cell, SOURCE, SLEWS[1], LOADS[2]), &["ab_dfxtp_tspc_1", "cell_fall"]);

        let mut cell = library().cells[0].clone();
        cell.outputs[0].arcs[0].cell_rise.as_mut().unwrap().values[1][2] = f64::NAN;
        refused(write(&cell, SOURCE, SLEWS[1], LOADS[2]), &["ab_dfxtp_tspc_1", "cell_rise"]);
    }

    #[test]
    fn missing_or_doubled_arc_is_refused() {
        let mut cell = library().cells[1].clone();
        cell.outputs[0].arcs.remove(0);
        refused(write(&cell, SOURCE, SLEWS[1], LOADS[2]), &["ab_dlxtp_p_1", "0 combinational arcs from D"]);

        let mut cell = library().cells[0].clone();
        let again = cell.outputs[0].arcs[0].clone();
        cell.outputs[0].arcs.push(again);
        refused(write(&cell, SOURCE, SLEWS[1], LOADS[2]), &["ab_dfxtp_tspc_1", "2 rising_edge arcs from CLK"]);
    }

    #[test]
    fn pulse_takes_its_edges_from_its_two_arcs() {
        let cell = library().cells[2].clone();
        let text = write(&cell, SOURCE, SLEWS[1], LOADS[2]).unwrap();
        let rise = cell.outputs[0].arcs[0].cell_rise.as_ref().unwrap().values[1][2];
        let fall = cell.outputs[0].arcs[1].cell_fall.as_ref().unwrap().values[1][2];
        assert!(text.contains(&format!("P <= #{} 1'b1;", number(rise).unwrap())), "{text}");
        assert!(text.contains(&format!("P <= #{} 1'b0;", number(fall).unwrap())), "{text}");
        let path = format!("(posedge CLK => (P +: 1'b1)) = ({}, {});", number(rise).unwrap(), number(fall).unwrap());
        assert!(text.contains(&path), "{text}");
        assert!(text.contains("$width(posedge CLK, 0.120000);") && text.contains("$width(negedge CLK, 0.110000);"), "{text}");

        let mut single = cell.clone();
        single.outputs[0].arcs.remove(1);
        refused(write(&single, SOURCE, SLEWS[1], LOADS[2]), &["ab_pgen_1", "NegativeUnate"]);

        let mut early = cell.clone();
        early.outputs[0].arcs[1].cell_fall.as_mut().unwrap().values[1][2] = rise;
        refused(write(&early, SOURCE, SLEWS[1], LOADS[2]), &["ab_pgen_1", "not after it rises"]);

        let mut unlimited = cell;
        unlimited.inputs[0].min_pulse_width_high = None;
        unlimited.inputs[0].min_pulse_width_low = None;
        refused(write(&unlimited, SOURCE, SLEWS[1], LOADS[2]), &["ab_pgen_1", "least pulse width"]);
    }

    #[test]
    fn setup_and_hold_are_the_liberty_entries_at_the_point() {
        let library = library();
        let flop = write(&library.cells[0], SOURCE, SLEWS[1], LOADS[2]).unwrap();
        let data = &library.cells[0].inputs[1].constraints;
        let entry = |group: usize, rise: bool| {
            let table = if rise { &data[group].rise } else { &data[group].fall };
            number(table.values[1][1]).unwrap()
        };
        let rising = format!("$setuphold(posedge CLK, posedge D, {}, {});", entry(0, true), entry(1, true));
        let falling = format!("$setuphold(posedge CLK, negedge D, {}, {});", entry(0, false), entry(1, false));
        assert!(flop.contains(&rising) && flop.contains(&falling), "{flop}");
        assert_ne!(entry(0, true), entry(0, false));

        let latch = write(&library.cells[1], SOURCE, SLEWS[1], LOADS[2]).unwrap();
        assert!(latch.contains("$setuphold(negedge GATE, posedge D, "), "{latch}");
        assert!(latch.contains("$width(posedge GATE, 0.120000);") && !latch.contains("$width(negedge GATE"), "{latch}");

        let mut missing = library.cells[0].clone();
        missing.inputs[1].constraints.remove(1);
        refused(write(&missing, SOURCE, SLEWS[1], LOADS[2]), &["ab_dfxtp_tspc_1", "HoldRising"]);

        let mut off = library.cells[0].clone();
        off.inputs[1].constraints[0].rise.clock_slews_ns[1] = 0.11;
        refused(write(&off, SOURCE, SLEWS[1], LOADS[2]), &["ab_dfxtp_tspc_1", "setup rise_constraint", "0.1 ns"]);
    }

    #[test]
    fn every_kind_compiles_with_iverilog() {
        let scratch = Scratch::new("iverilog");
        for (name, text) in views() {
            let file = scratch.path(&format!("{name}.v"));
            std::fs::write(&file, text).unwrap();
            // Icarus parses timing checks and warns that it does not run them.
            let text = iverilog(&[file], &scratch.path(&format!("{name}.vvp")));
            let warnings: Vec<&str> =
                text.lines().filter(|line| line.to_lowercase().contains("warning") && !line.contains("Timing checks are not supported")).collect();
            assert!(warnings.is_empty(), "{name}:\n{text}");
        }
    }

    #[test]
    fn iverilog_refuses_a_garbled_view() {
        let scratch = Scratch::new("iverilog_garbled");
        let file = scratch.path("garbled.v");
        std::fs::write(&file, views()[0].1.replace("endspecify", "")).unwrap();
        let result = Command::new("iverilog")
            .args(["-gspecify", "-o"])
            .arg(scratch.path("garbled.vvp"))
            .arg(&file)
            .output()
            .expect("iverilog must be on PATH for this test");
        assert!(!result.status.success());
    }

    #[test]
    fn flop_and_pulse_keep_their_times_in_simulation() {
        let library = library();
        let arc = &library.cells[0].outputs[0].arcs[0];
        let rise_ps = (arc.cell_rise.as_ref().unwrap().values[1][2] * 1000.0).round() as i64;
        let fall_ps = (arc.cell_fall.as_ref().unwrap().values[1][2] * 1000.0).round() as i64;
        let pulse_ps = (library.cells[2].outputs[0].arcs[1].cell_fall.as_ref().unwrap().values[1][2] * 1000.0).round() as i64;

        // P's initial level reaches the port through the path's fall delay, as
        // an edge from x before the first clock edge, which the bench leaves out.
        let scratch = Scratch::new("vvp");
        let mut files = Vec::new();
        for (name, text) in views() {
            let file = scratch.path(&format!("simulated_{name}.v"));
            std::fs::write(&file, text).unwrap();
            files.push(file);
        }
        let bench = scratch.path("bench.v");
        std::fs::write(
            &bench,
            "`timescale 1ps/1ps\n\
             module bench;\n\
             reg CLK = 0, D = 0;\n\
             wire Q, P;\n\
             time edge_at;\n\
             ab_dfxtp_tspc_1 flop (.CLK(CLK), .D(D), .Q(Q));\n\
             ab_pgen_1 pulse (.CLK(CLK), .P(P));\n\
             initial begin\n\
                 D = 1; #5000 CLK = 1; edge_at = $time;\n\
                 #5000 CLK = 0; D = 0; #5000 CLK = 1; edge_at = $time;\n\
                 #5000 $finish;\n\
             end\n\
             always @(posedge Q) $display(\"rise %0d\", $time - edge_at);\n\
             always @(negedge Q) $display(\"fall %0d\", $time - edge_at);\n\
             always @(negedge P) if (edge_at > 0) $display(\"pulse %0d\", $time - edge_at);\n\
             endmodule\n",
        )
        .unwrap();
        files.push(bench);
        let compiled = scratch.path("bench.vvp");
        iverilog(&files, &compiled);

        let result = Command::new("vvp").arg(&compiled).output().expect("vvp must be on PATH for this test");
        let text = String::from_utf8_lossy(&result.stdout).to_string();
        assert!(result.status.success(), "{text}");
        let times: Vec<&str> = text.lines().filter(|line| !line.contains("$finish")).collect();
        assert_eq!(
            times,
            [format!("rise {rise_ps}"), format!("pulse {pulse_ps}"), format!("fall {fall_ps}"), format!("pulse {pulse_ps}")]
        );
    }
}
