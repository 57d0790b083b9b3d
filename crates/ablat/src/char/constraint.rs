//! Setup, hold and least pulse widths of one cell at one corner, on one copy
//! of the cell. A search runs its trials on successive cycles of a transient,
//! each trial a reset cycle that sets the output to the other level and a
//! test cycle. The first trial of every transient is relaxed and gives the
//! delay that the others are held to. A setup or hold takes a coarse and a
//! fine sweep of 16 offsets, one transient each; a pulse width is bisected,
//! one transient a step.

use std::path::Path;

use super::model::{Constraint, ConstraintTable, ConstraintType, Corner, Kind};
use super::session::Session;
use super::setup::{ConstraintSetup, Grid};
use super::{measure, raw, write_file, NS, PF, SLEW_SHARE};

pub const OFFSETS: usize = 16;
pub const BISECTIONS: usize = 12;
/// A trial passes while its delay stays within this share of the relaxed one.
pub const PUSH_OUT: f64 = 1.1;

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Role {
    Setup,
    Hold,
    /// Least width of the clock's high level
    High,
    /// Least width of the clock's low level
    Low,
}

/// One search: the data edge that it moves (setup, hold) or the level that
/// the output takes (widths), and the two transitions in ns.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Search {
    pub role: Role,
    pub rising: bool,
    pub clock_slew: f64,
    pub data_slew: f64,
}

/// Which edge of the clock captures, and what the output does after it.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Style {
    /// Captures on the clock's rise.
    Flop,
    /// Transparent while the enable is high, closes on its fall.
    Latch,
    /// Pulses after the clock's rise.
    Pulse,
}

impl Style {
    pub fn of(kind: &Kind) -> Option<Style> {
        match kind {
            Kind::Flop { .. } => Some(Style::Flop),
            Kind::Latch { .. } => Some(Style::Latch),
            Kind::Pulse { .. } => Some(Style::Pulse),
            Kind::Buffer { .. } => None,
        }
    }

    /// The searches of a cell of this style at one corner.
    pub fn searches(self, slews: &[f64], width_slew: f64) -> Vec<Search> {
        let mut searches = Vec::new();
        if self != Style::Pulse {
            for role in [Role::Setup, Role::Hold] {
                for rising in [true, false] {
                    for &clock_slew in slews {
                        for &data_slew in slews {
                            searches.push(Search { role, rising, clock_slew, data_slew });
                        }
                    }
                }
            }
        }
        let levels: &[Role] = if self == Style::Latch { &[Role::High] } else { &[Role::High, Role::Low] };
        for &role in levels {
            for rising in [true, false] {
                // A pulse has one output shape, so one search a level will do.
                if self == Style::Pulse && !rising {
                    continue;
                }
                searches.push(Search { role, rising, clock_slew: width_slew, data_slew: width_slew });
            }
        }
        searches
    }
}

/// Times of one trial in seconds.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Trial {
    /// The test cycle's capturing edge at 50 %: the flop's clock rise, the latch's enable fall.
    pub edge: f64,
    /// The data offset (setup: before the edge; hold: after it) or the width under test.
    pub value: f64,
}

/// One source's edges, (time of 50 %, level after), as a PWL of straight ramps.
pub fn pwl(edges: &[(f64, bool)], start: bool, ramp: f64, stop: f64, vdd: f64) -> Result<String, String> {
    let level = |high: bool| if high { vdd } else { 0.0 };
    let mut points = vec![(0.0, level(start))];
    let mut now = start;
    for &(at, high) in edges {
        if high == now {
            continue;
        }
        let (from, to) = (at - ramp / 2.0, at + ramp / 2.0);
        let last = points.last().map(|point| point.0).unwrap_or(0.0);
        if from <= last {
            return Err(format!("edges at {:.4} ns overlap the one before with a ramp of {:.4} ns", at / NS, ramp / NS));
        }
        points.push((from, level(now)));
        points.push((to, level(high)));
        now = high;
    }
    if points.last().map(|point| point.0).unwrap_or(0.0) >= stop {
        return Err(format!("the last edge runs past the stop time {:.4} ns", stop / NS));
    }
    points.push((stop, level(now)));
    Ok(points.iter().map(|(time, value)| format!("{time:e} {value}")).collect::<Vec<_>>().join(" "))
}

/// Period, edges and stimulus of the trials of one transient.
pub struct Plan {
    pub style: Style,
    pub period: f64,
    /// The longer full ramp of the clock and the data pin
    pub ramp: f64,
}

impl Plan {
    /// The test edge of trial `index`; its reset edge is a period earlier.
    pub fn edge(&self, index: usize) -> f64 {
        (2 * index) as f64 * self.period + 1.5 * self.period
    }

    pub fn stop(&self, trials: usize) -> f64 {
        self.edge(trials) - 0.5 * self.period
    }

    /// The relaxed value of a search: a data edge a quarter period from the
    /// capturing edge, or a level of half the period.
    pub fn relaxed(&self, role: Role) -> f64 {
        match role {
            Role::Setup | Role::Hold => 0.25 * self.period,
            Role::High | Role::Low => 0.5 * self.period,
        }
    }

    /// Clock edges of every trial, with the level at time 0.
    pub fn clock(&self, search: &Search, values: &[f64]) -> (bool, Vec<(f64, bool)>) {
        let half = 0.5 * self.period;
        // Flop and pulse clocks rise at the capturing edge; a latch enable falls there.
        let active = self.style != Style::Latch;
        let mut edges = Vec::new();
        for (index, &value) in values.iter().enumerate() {
            let edge = self.edge(index);
            let reset = edge - self.period;
            edges.push((reset, active));
            edges.push((reset + half, !active));
            match (search.role, self.style) {
                (Role::High, Style::Latch) => {
                    // The enable opens late to stay high for `value` only.
                    edges.pop();
                    edges.push((edge - value, true));
                    edges.push((edge, false));
                    edges.push((edge + half, true));
                }
                (Role::High, _) => {
                    edges.push((edge, true));
                    edges.push((edge + value, false));
                }
                (Role::Low, _) => {
                    // The reset cycle's high level ends late to leave `value` low.
                    edges.pop();
                    edges.push((edge - value, false));
                    edges.push((edge, true));
                    edges.push((edge + half, false));
                }
                _ => {
                    edges.push((edge, active));
                    edges.push((edge + half, !active));
                }
            }
        }
        edges.sort_by(|a, b| a.0.total_cmp(&b.0));
        (!active, edges)
    }

    /// Data edges of every trial and the level at time 0. The data pin is at
    /// its starting level at each reset edge, so that the output always
    /// leaves the test edge from the other level.
    pub fn data(&self, search: &Search, values: &[f64]) -> (bool, Vec<(f64, bool)>) {
        let target = search.rising;
        let mut edges = Vec::new();
        let start = match search.role {
            // The data pin moves to `target` at the offset before the edge and back after.
            Role::Setup => {
                for (index, &offset) in values.iter().enumerate() {
                    let edge = self.edge(index);
                    edges.push((edge - offset, target));
                    edges.push((edge + 0.5 * self.period, !target));
                }
                !target
            }
            // The data pin takes the captured level early and moves to `target` at the offset after the edge.
            Role::Hold => {
                for (index, &offset) in values.iter().enumerate() {
                    let edge = self.edge(index);
                    edges.push((edge - 0.75 * self.period, !target));
                    edges.push((edge + offset, target));
                }
                target
            }
            Role::High | Role::Low => {
                for index in 0..values.len() {
                    let edge = self.edge(index);
                    edges.push((edge - 0.75 * self.period, target));
                    edges.push((edge + 0.5 * self.period, !target));
                }
                !target
            }
        };
        (start, edges)
    }

    /// The output's level after the test edge.
    pub fn captured(&self, search: &Search) -> bool {
        match search.role {
            Role::Hold => !search.rising,
            _ => search.rising,
        }
    }

    /// The time that the trial's delay is taken from.
    pub fn reference(&self, search: &Search, trial: &Trial) -> f64 {
        match (self.style, search.role) {
            (Style::Latch, Role::Setup) => trial.edge - trial.value,
            (Style::Latch, Role::Hold) => trial.edge - 0.5 * self.period,
            (Style::Latch, Role::High) => trial.edge - trial.value,
            _ => trial.edge,
        }
    }
}

/// What the output did in one trial.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Outcome {
    /// The output took the right level, with one edge (a pulse: one rise and one fall).
    pub right: bool,
    /// Delay of the output's edge from the reference (a pulse: its rise).
    pub delay: f64,
    /// A pulse's fall from the reference.
    pub fall: f64,
}

/// Reads one trial off the output. A trial whose reset cycle left the output
/// at the wrong level fails: a violation in the trial before it can leave an
/// inner node between the rails, which the reset edge then fails to clear.
pub fn observe(plan: &Plan, search: &Search, trial: &Trial, time: &[f64], output: &[f64], vdd: f64) -> Outcome {
    // A latch opens again half a period after its test edge, and the data pin
    // moves back then, so every window ends before their ramps start.
    let start = trial.edge - 0.5 * plan.period;
    let end = trial.edge + 0.5 * (plan.period - plan.ramp) - 1e-12;
    let reference = plan.reference(search, trial);
    let missed = Outcome { right: false, delay: f64::NAN, fall: f64::NAN };
    let moves = measure::crossings(time, output, 0.5 * vdd, start, end);

    if plan.style == Style::Pulse {
        let peak = measure::peak(time, output, start, end);
        return match moves.as_slice() {
            [(up, true), (down, false)] if peak >= 0.9 * vdd && measure::settled(time, output, vdd, false, start).is_ok() => {
                Outcome { right: true, delay: up - reference, fall: down - reference }
            }
            _ => missed,
        };
    }

    let level = plan.captured(search);
    let reset = measure::settled(time, output, vdd, !level, start).is_ok();
    let settled = measure::settled(time, output, vdd, level, end).is_ok();
    match moves.as_slice() {
        [(at, direction)] if *direction == level && reset && settled => Outcome { right: true, delay: at - reference, fall: f64::NAN },
        _ => missed,
    }
}

/// A trial passes when the output is right and its delay within PUSH_OUT of
/// the relaxed one; a pulse's fall must also stay within 10 % of its own.
pub fn passes(outcome: &Outcome, relaxed: &Outcome) -> bool {
    if !outcome.right {
        return false;
    }
    let within = outcome.delay <= PUSH_OUT * relaxed.delay;
    if relaxed.fall.is_finite() {
        within && (outcome.fall - relaxed.fall).abs() <= (PUSH_OUT - 1.0) * relaxed.fall
    } else {
        within
    }
}

/// The least value at which a sweep passes, with every greater value passing
/// too, and the greatest value below it; an error unless the sweep holds both
/// a pass at its top and a failure.
pub fn boundary(values: &[f64], passed: &[bool]) -> Result<(f64, f64), String> {
    let top = passed.len().checked_sub(1).ok_or("an empty sweep")?;
    if !passed[top] {
        return Err(format!("fails at every offset up to {:.4} ns, so the sweep does not bracket", values[top] / NS));
    }
    let first = (0..=top).rev().take_while(|&index| passed[index]).last().expect("the top passes");
    if first == 0 {
        return Err(format!("passes at every offset down to {:.4} ns, so the sweep does not bracket", values[0] / NS));
    }
    Ok((values[first], values[first - 1]))
}

/// The result of a fine sweep, whose values rise from just above a failing
/// coarse offset to just below the passing one, `pass`, which closes it.
pub fn settle(values: &mut Vec<f64>, verdicts: &mut Vec<bool>, pass: f64) -> Result<f64, String> {
    values.push(pass);
    verdicts.push(true);
    match boundary(values, verdicts) {
        Ok((least, _)) => Ok(least),
        // Every fine offset passed, and the coarse failure below bounds it.
        Err(_) if verdicts.iter().all(|&verdict| verdict) => Ok(values[0]),
        Err(error) => Err(error),
    }
}

/// Offsets of the coarse sweep, and of a fine sweep between a failing and a passing offset.
pub fn coarse(least: f64, greatest: f64) -> Vec<f64> {
    (0..OFFSETS).map(|step| least + (greatest - least) * step as f64 / (OFFSETS - 1) as f64).collect()
}

pub fn fine(failed: f64, passed: f64) -> Vec<f64> {
    (1..=OFFSETS).map(|step| failed + (passed - failed) * step as f64 / (OFFSETS + 1) as f64).collect()
}

/// What the searches of one cell found, in ns.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Found {
    pub constraints: Vec<Constraint>,
    pub high: Option<f64>,
    pub low: Option<f64>,
}

/// The searches of one cell at one corner in one session.
pub struct Bench<'a> {
    pub cell: &'a str,
    pub kind: &'a Kind,
    pub ports: &'a [String],
    pub netlist: &'a Path,
    pub corner: &'a Corner,
    pub setup: &'a ConstraintSetup,
    pub grid: &'a Grid,
    pub verilog_slew: f64,
}

/// The deck's one instance. A second instance in the same transient cost
/// more than a transient of its own, even with its edges at the same times.
const TAG: &str = "x";

impl Bench<'_> {
    /// The constraint grid's transitions: the cell's first, the Verilog point and its last.
    pub fn slews(&self) -> Result<Vec<f64>, String> {
        let slews = &self.grid.slews_ns;
        if !slews.contains(&self.verilog_slew) {
            return Err(format!("{}: the Verilog transition {} ns is not a point of the grid", self.cell, self.verilog_slew));
        }
        let mut chosen = vec![slews[0], self.verilog_slew, *slews.last().expect("a checked grid")];
        chosen.dedup();
        Ok(chosen)
    }

    /// The set-up's offsets, widened on each side by half the clock and data
    /// ramps, because a slow edge moves setup and hold by about that much.
    fn window(&self, search: &Search) -> (f64, f64) {
        let extra = 0.5 * (search.clock_slew + search.data_slew) * NS / SLEW_SHARE;
        let [least, greatest] = self.setup.offsets_ns;
        (least * NS - extra, greatest * NS + extra)
    }

    /// The set-up's period, or a longer one where the search needs it: the
    /// edges of a trial lie a quarter period apart or more, and the relaxed
    /// offset of a quarter period lies a tenth beyond the window.
    fn plan(&self, style: Style, search: &Search) -> Plan {
        let ramp = search.clock_slew.max(search.data_slew) * NS / SLEW_SHARE;
        let (least, greatest) = self.window(search);
        let reach = greatest.max(-least);
        Plan { style, period: (self.setup.period_ns * NS).max(4.5 * ramp).max(4.4 * reach), ramp }
    }

    fn place(&self, search: &Search) -> String {
        format!(
            "{} {}: {:?} of {} {}, clock {} ns, data {} ns",
            self.cell,
            self.corner.name,
            search.role,
            if search.rising { "rise" } else { "fall" },
            match search.role {
                Role::Setup | Role::Hold => "data",
                _ => "output",
            },
            search.clock_slew,
            search.data_slew
        )
    }

    pub fn run(&self, session: &mut Session, models: &Path, folder: &Path) -> Result<Found, String> {
        let style = Style::of(self.kind).ok_or(format!("{}: a cell of this kind has no clock", self.cell))?;
        let slews = self.slews()?;
        let searches = style.searches(&slews, self.setup.width_slew_ns);
        let title = format!("ablat char searches {} {}", self.cell, self.corner.name);
        let deck = folder.join(format!("{}_searches.cir", self.corner.name));
        write_file(&deck, &self.deck(&title, models, &self.plan(style, &searches[0]), &searches[0])?)?;
        session.command(&format!("source {}", deck.display()))?;
        session.select(&title)?;

        let mut results = Vec::new();
        for search in &searches {
            let plan = self.plan(style, search);
            results.push(match search.role {
                Role::Setup | Role::Hold => self.sweep(session, &plan, search, &folder.join("sweep.raw"))?,
                Role::High | Role::Low => self.bisect(session, &plan, search, &folder.join("width.raw"))?,
            });
        }

        session.command("destroy all")?;
        session.command("remcirc")?;
        let constraints = if style == Style::Pulse { Vec::new() } else { self.tables(&slews, &searches, &results)? };
        Ok(Found { constraints, high: width(&searches, &results, Role::High), low: width(&searches, &results, Role::Low) })
    }

    /// A coarse and a fine sweep of one search.
    fn sweep(&self, session: &mut Session, plan: &Plan, search: &Search, raw: &Path) -> Result<f64, String> {
        let (least, greatest) = self.window(search);
        let offsets = coarse(least, greatest);
        let passed = self.descending(session, plan, search, &offsets, raw)?;
        let (pass, fail) = boundary(&offsets, &passed).map_err(|error| format!("{}: coarse sweep {error}", self.place(search)))?;
        let mut values = fine(fail, pass);
        let mut verdicts = self.descending(session, plan, search, &values, raw)?;
        settle(&mut values, &mut verdicts, pass).map_err(|error| format!("{}: fine sweep {error}", self.place(search)))
    }

    /// Verdicts of rising `values`, tried from the greatest down, so that the
    /// failures come last and a corrupted reset only follows a failure.
    fn descending(&self, session: &mut Session, plan: &Plan, search: &Search, values: &[f64], raw: &Path) -> Result<Vec<bool>, String> {
        let reversed: Vec<f64> = values.iter().rev().cloned().collect();
        let mut verdicts = self.transient(session, plan, search, &reversed, raw)?;
        verdicts.reverse();
        Ok(verdicts)
    }

    /// A least width, bracketed and then bisected BISECTIONS times.
    fn bisect(&self, session: &mut Session, plan: &Plan, search: &Search, raw: &Path) -> Result<f64, String> {
        let (mut low, mut high) = (self.setup.narrowest_ns * NS, plan.relaxed(search.role));
        if self.transient(session, plan, search, &[low], raw)?[0] {
            return Err(format!("{}: passes at the narrowest width {} ns, so the bisection does not bracket", self.place(search), self.setup.narrowest_ns));
        }
        for _ in 0..BISECTIONS {
            let middle = 0.5 * (low + high);
            if self.transient(session, plan, search, &[middle], raw)?[0] {
                high = middle;
            } else {
                low = middle;
            }
        }
        Ok(high)
    }

    /// Runs one transient in which the search tries each value after a
    /// relaxed trial, and returns each value's verdict.
    fn transient(&self, session: &mut Session, plan: &Plan, search: &Search, values: &[f64], raw: &Path) -> Result<Vec<bool>, String> {
        let mut all = vec![plan.relaxed(search.role)];
        all.extend(values);
        let stop = plan.stop(all.len());
        let (clock, data) = self.sources(plan, search, &all, stop)?;
        session.command(&format!("alter @vclk_{TAG}[pwl] = [ {clock} ]"))?;
        session.command(&format!("alter @vd_{TAG}[pwl] = [ {data} ]"))?;
        let max_step = self.setup.max_step_ps * 1e-12;
        session.command(&format!("tran {max_step:e} {stop:e} 0 {max_step:e}"))?;
        session.command(&format!("write {} v(q_{TAG})", raw.display()))?;
        let bytes = std::fs::read(raw).map_err(|error| format!("{}: {error}", raw.display()))?;
        let waves = raw::read(&bytes).map_err(|error| format!("{}: {error}", raw.display()))?;
        std::fs::remove_file(raw).map_err(|error| format!("{}: {error}", raw.display()))?;

        let output = waves.get(&format!("v(q_{TAG})")).map_err(|error| format!("{}: {error}", self.place(search)))?;
        let outcomes: Vec<Outcome> = all
            .iter()
            .enumerate()
            .map(|(number, &value)| observe(plan, search, &Trial { edge: plan.edge(number), value }, &waves.time, output, self.corner.vdd))
            .collect();
        let relaxed = outcomes[0];
        if !relaxed.right {
            return Err(format!("{}: the relaxed trial does not capture", self.place(search)));
        }
        Ok(outcomes[1..].iter().map(|outcome| passes(outcome, &relaxed)).collect())
    }

    fn sources(&self, plan: &Plan, search: &Search, values: &[f64], stop: f64) -> Result<(String, String), String> {
        let vdd = self.corner.vdd;
        let (clock_start, clock_edges) = plan.clock(search, values);
        let (data_start, data_edges) = plan.data(search, values);
        let clock = pwl(&clock_edges, clock_start, search.clock_slew * NS / SLEW_SHARE, stop, vdd)
            .map_err(|error| format!("{}: clock {error}", self.place(search)))?;
        let data = pwl(&data_edges, data_start, search.data_slew * NS / SLEW_SHARE, stop, vdd)
            .map_err(|error| format!("{}: data {error}", self.place(search)))?;
        Ok((clock, data))
    }

    fn deck(&self, title: &str, models: &Path, plan: &Plan, search: &Search) -> Result<String, String> {
        let corner = self.corner;
        let mut lines = vec![
            title.to_string(),
            "* written by ablat char".to_string(),
            format!(".lib {} {}", models.display(), corner.process),
            format!(".temp {}", corner.temp),
            // The searches keep ngspice's own truncation tolerance and a fixed time
            // step, which moved the relaxed clock-to-Q of ab_dfxtp_sft_1 at ss_m40
            // by under 1 % against the tables' settings, in a sixth of the time.
            format!(".include {}", self.netlist.display()),
        ];
        let (clock_pin, data_pin) = match self.kind {
            Kind::Flop { clock, data, .. } => (clock.as_str(), Some(data.as_str())),
            Kind::Latch { enable, data, .. } => (enable.as_str(), Some(data.as_str())),
            Kind::Pulse { clock, .. } => (clock.as_str(), None),
            Kind::Buffer { .. } => return Err(format!("{}: a buffer has no clock", self.cell)),
        };
        let output = self.kind.output();
        {
            let tag = TAG;
            let relaxed = [plan.relaxed(search.role)];
            let (clock, data) = self.sources(plan, search, &relaxed, plan.stop(1))?;
            lines.push(String::new());
            lines.push(format!("Vpwr_{tag} pwr_{tag} 0 {}", corner.vdd));
            lines.push(format!("Vclk_{tag} clk_{tag} 0 pwl({clock})"));
            lines.push(format!("Vd_{tag} d_{tag} 0 pwl({data})"));
            let mut nets = Vec::new();
            for port in self.ports {
                nets.push(match port.as_str() {
                    "VPWR" | "VPB" => format!("pwr_{tag}"),
                    "VGND" | "VNB" => "0".to_string(),
                    name if name == clock_pin => format!("clk_{tag}"),
                    name if Some(name) == data_pin => format!("d_{tag}"),
                    name if name == output => format!("q_{tag}"),
                    other => return Err(format!("{}: port {other} is neither a supply nor a pin of its kind", self.cell)),
                });
            }
            lines.push(format!("X{tag} {} {}", nets.join(" "), self.cell));
            if self.setup.load_pf > 0.0 {
                lines.push(format!("Cload_{tag} q_{tag} 0 {:e}", self.setup.load_pf * PF));
            }
        }
        lines.push(".end".into());
        Ok(lines.join("\n") + "\n")
    }

    /// Setup and hold tables of the data pin and the clock's least widths.
    fn tables(&self, slews: &[f64], searches: &[Search], results: &[f64]) -> Result<Vec<Constraint>, String> {
        let value = |role: Role, rising: bool, clock_slew: f64, data_slew: f64| -> Result<f64, String> {
            searches
                .iter()
                .zip(results)
                .find(|(search, _)| **search == Search { role, rising, clock_slew, data_slew })
                .map(|(_, value)| *value / NS)
                .filter(|value| value.is_finite())
                .ok_or(format!("{}: no {role:?} found at clock {clock_slew} ns, data {data_slew} ns", self.cell))
        };
        let table = |role: Role, rising: bool| -> Result<ConstraintTable, String> {
            let mut values = Vec::new();
            for &data_slew in slews {
                let mut row = Vec::new();
                for &clock_slew in slews {
                    row.push(value(role, rising, clock_slew, data_slew)?);
                }
                values.push(row);
            }
            Ok(ConstraintTable { data_slews_ns: slews.to_vec(), clock_slews_ns: slews.to_vec(), values })
        };
        let (related, setup_type, hold_type) = match self.kind {
            Kind::Flop { clock, .. } => (clock, ConstraintType::SetupRising, ConstraintType::HoldRising),
            Kind::Latch { enable, .. } => (enable, ConstraintType::SetupFalling, ConstraintType::HoldFalling),
            _ => return Err(format!("{}: a cell of this kind has no data pin", self.cell)),
        };
        Ok(vec![
            Constraint { related_pin: related.clone(), timing_type: setup_type, rise: table(Role::Setup, true)?, fall: table(Role::Setup, false)? },
            Constraint { related_pin: related.clone(), timing_type: hold_type, rise: table(Role::Hold, true)?, fall: table(Role::Hold, false)? },
        ])
    }
}

/// The greater least width of a level over the output's two levels.
fn width(searches: &[Search], results: &[f64], role: Role) -> Option<f64> {
    searches.iter().zip(results).filter(|(search, _)| search.role == role).map(|(_, value)| *value / NS).reduce(f64::max)
}

#[cfg(test)]
mod tests {
    use super::*;

    const VDD: f64 = 1.8;
    const PERIOD: f64 = 2.6e-9;

    fn flop() -> Plan {
        Plan { style: Style::Flop, period: PERIOD, ramp: 0.01e-9 / 0.6 }
    }

    fn search(role: Role, rising: bool) -> Search {
        Search { role, rising, clock_slew: 0.01, data_slew: 0.01 }
    }

    /// An output on a 1 ps grid over two trials that starts at `start` and
    /// takes each (time, level) step as a 20 ps ramp.
    fn output(start: bool, steps: &[(f64, bool)]) -> (Vec<f64>, Vec<f64>) {
        let time: Vec<f64> = (0..=(8.0 * PERIOD / 1e-12) as usize).map(|step| step as f64 * 1e-12).collect();
        let values = time
            .iter()
            .map(|&t| {
                let mut level = if start { VDD } else { 0.0 };
                for &(at, high) in steps {
                    let share = ((t - at) / 20e-12).clamp(0.0, 1.0);
                    let target = if high { VDD } else { 0.0 };
                    level += (target - level) * share;
                }
                level
            })
            .collect();
        (time, values)
    }

    #[test]
    fn boundary_is_the_least_of_the_passing_top() {
        let values = [1.0, 2.0, 3.0, 4.0];
        assert_eq!(boundary(&values, &[false, false, true, true]).unwrap(), (3.0, 2.0));
        assert_eq!(boundary(&values, &[false, true, true, true]).unwrap(), (2.0, 1.0));
        // A pass below a failure does not count.
        assert_eq!(boundary(&values, &[false, true, false, true]).unwrap(), (4.0, 3.0));
        assert_eq!(boundary(&values, &[true, false, true, true]).unwrap(), (3.0, 2.0));
    }

    #[test]
    fn sweep_that_does_not_bracket_is_an_error() {
        let values = [1e-10, 2e-10, 3e-10];
        let error = boundary(&values, &[true, true, true]).unwrap_err();
        assert!(error.contains("passes at every offset down to 0.1000 ns") && error.contains("does not bracket"), "{error}");
        let error = boundary(&values, &[true, true, false]).unwrap_err();
        assert!(error.contains("fails at every offset up to 0.3000 ns"), "{error}");
        assert!(boundary(&[], &[]).is_err());
    }

    #[test]
    fn fine_sweep_splits_the_coarse_step() {
        let values = fine(1.0, 18.0);
        assert_eq!(values.len(), OFFSETS);
        assert_eq!(values[0], 2.0);
        assert_eq!(values[OFFSETS - 1], 17.0);

        let mut passed: Vec<bool> = values.iter().map(|&value| value >= 5.0).collect();
        assert_eq!(settle(&mut values.clone(), &mut passed, 18.0).unwrap(), 5.0);
        let mut none = vec![false; OFFSETS];
        assert_eq!(settle(&mut values.clone(), &mut none, 18.0).unwrap(), 18.0);
        let mut all = vec![true; OFFSETS];
        assert_eq!(settle(&mut values.clone(), &mut all, 18.0).unwrap(), 2.0);
    }

    #[test]
    fn coarse_sweep_spans_the_offsets() {
        let offsets = coarse(-0.6e-9, 0.6e-9);
        assert_eq!(offsets.len(), OFFSETS);
        assert!((offsets[0] + 0.6e-9).abs() < 1e-21 && (offsets[OFFSETS - 1] - 0.6e-9).abs() < 1e-21);
        assert!(offsets.windows(2).all(|pair| pair[1] > pair[0]));
    }

    #[test]
    fn slow_edges_widen_the_window_and_the_period() {
        let setup = crate::char::setup::tests::constraint_example();
        let grid = Grid { slews_ns: vec![0.01, 0.05855, 1.5], loads_pf: vec![0.0], settle_ns: 1.0 };
        let corner = Corner { name: "tt_025".into(), process: "tt".into(), vdd: 1.8, temp: 25.0 };
        let kind = Kind::Flop { clock: "CLK".into(), data: "D".into(), output: "Q".into() };
        let bench = Bench {
            cell: "ab_test",
            kind: &kind,
            ports: &[],
            netlist: Path::new("none"),
            corner: &corner,
            setup: &setup,
            grid: &grid,
            verilog_slew: 0.05855,
        };
        let sharp = search(Role::Setup, true);
        let (least, greatest) = bench.window(&sharp);
        assert!((least + 0.6e-9 + 0.01e-9 / 0.6).abs() < 1e-15 && (greatest - 0.6e-9 - 0.01e-9 / 0.6).abs() < 1e-15);
        assert_eq!(bench.plan(Style::Flop, &sharp).period, 2.8e-9);

        let slow = Search { clock_slew: 1.5, data_slew: 1.5, ..sharp };
        let (least, greatest) = bench.window(&slow);
        assert!((greatest - 3.1e-9).abs() < 1e-15 && (least + 3.1e-9).abs() < 1e-15);
        let plan = bench.plan(Style::Flop, &slow);
        assert!(plan.relaxed(Role::Setup) > 1.09 * greatest, "{}", plan.period);
    }

    #[test]
    fn delay_just_past_the_push_out_fails() {
        let relaxed = Outcome { right: true, delay: 100e-12, fall: f64::NAN };
        assert!(passes(&Outcome { delay: 109.9e-12, ..relaxed }, &relaxed));
        assert!(passes(&Outcome { delay: 110.0e-12, ..relaxed }, &relaxed));
        assert!(!passes(&Outcome { delay: 110.1e-12, ..relaxed }, &relaxed));
        assert!(!passes(&Outcome { right: false, ..relaxed }, &relaxed));

        // A pulse's fall may move by 10 % either way, and no further.
        let pulse = Outcome { right: true, delay: 100e-12, fall: 300e-12 };
        assert!(passes(&Outcome { fall: 271e-12, ..pulse }, &pulse));
        assert!(!passes(&Outcome { fall: 269e-12, ..pulse }, &pulse));
        assert!(!passes(&Outcome { fall: 331e-12, ..pulse }, &pulse));
    }

    #[test]
    fn greater_width_of_the_two_levels_is_kept() {
        let searches = [search(Role::High, true), search(Role::High, false), search(Role::Low, true)];
        let near = |found: Option<f64>, wanted: f64| found.is_some_and(|value| (value - wanted).abs() < 1e-12);
        assert!(near(width(&searches, &[80e-12, 90e-12, 50e-12], Role::High), 0.09));
        assert!(near(width(&searches, &[90e-12, 80e-12, 50e-12], Role::High), 0.09));
        assert!(near(width(&searches, &[90e-12, 80e-12, 50e-12], Role::Low), 0.05));
        assert_eq!(width(&searches[..2], &[90e-12, 80e-12], Role::Low), None);
    }

    #[test]
    fn overlapping_edges_are_refused() {
        assert!(pwl(&[(1e-9, true), (2e-9, false)], false, 0.1e-9, 3e-9, VDD).is_ok());
        let error = pwl(&[(1e-9, true), (1.05e-9, false)], false, 0.1e-9, 3e-9, VDD).unwrap_err();
        assert!(error.contains("overlap"), "{error}");
        assert!(pwl(&[(1e-9, true)], false, 0.1e-9, 1.02e-9, VDD).unwrap_err().contains("stop time"));
    }

    #[test]
    fn setup_trial_moves_data_at_the_offset_and_back() {
        let plan = flop();
        let offsets = [0.65e-9, 0.1e-9];
        let (start, data) = plan.data(&search(Role::Setup, true), &offsets);
        assert!(!start);
        assert_eq!(data, vec![(plan.edge(0) - 0.65e-9, true), (plan.edge(0) + 1.3e-9, false), (plan.edge(1) - 0.1e-9, true), (plan.edge(1) + 1.3e-9, false)]);
        let (start, clock) = plan.clock(&search(Role::Setup, true), &offsets);
        assert!(!start);
        assert_eq!(clock[..4], [(1.3e-9, true), (2.6e-9, false), (plan.edge(0), true), (plan.edge(0) + 1.3e-9, false)]);
    }

    #[test]
    fn hold_trial_captures_the_other_level() {
        let plan = flop();
        let hold = search(Role::Hold, true);
        let (start, data) = plan.data(&hold, &[0.05e-9]);
        assert!(start);
        assert_eq!(data, vec![(plan.edge(0) - 0.75 * PERIOD, false), (plan.edge(0) + 0.05e-9, true)]);
        assert!(!plan.captured(&hold));
    }

    #[test]
    fn width_trials_shape_the_clock() {
        let plan = flop();
        let (_, high) = plan.clock(&search(Role::High, true), &[0.1e-9]);
        assert!(high.contains(&(plan.edge(0), true)) && high.contains(&(plan.edge(0) + 0.1e-9, false)), "{high:?}");
        let (_, low) = plan.clock(&search(Role::Low, true), &[0.1e-9]);
        assert!(low.contains(&(plan.edge(0) - 0.1e-9, false)) && !low.contains(&(plan.edge(0) - 1.3e-9, false)), "{low:?}");
        let latch = Plan { style: Style::Latch, period: PERIOD, ramp: 0.01e-9 / 0.6 };
        let (start, gate) = latch.clock(&search(Role::High, true), &[0.1e-9]);
        assert!(start);
        assert!(gate.contains(&(latch.edge(0) - 0.1e-9, true)) && gate.contains(&(latch.edge(0), false)), "{gate:?}");
        assert!(!gate.contains(&(latch.edge(0) - 1.3e-9, true)), "{gate:?}");
    }

    #[test]
    fn trial_is_right_with_one_edge_to_the_captured_level() {
        let plan = flop();
        let setup = search(Role::Setup, true);
        let trial = Trial { edge: plan.edge(0), value: 0.3e-9 };
        let (time, values) = output(false, &[(plan.edge(0) + 0.2e-9, true)]);
        let outcome = observe(&plan, &setup, &trial, &time, &values, VDD);
        assert!(outcome.right && (outcome.delay - 0.21e-9).abs() < 2e-12, "{outcome:?}");

        // No edge, a glitch back, and a reset that left the output high all fail.
        let (time, values) = output(false, &[]);
        assert!(!observe(&plan, &setup, &trial, &time, &values, VDD).right);
        let (time, values) = output(false, &[(plan.edge(0) + 0.2e-9, true), (plan.edge(0) + 0.5e-9, false)]);
        assert!(!observe(&plan, &setup, &trial, &time, &values, VDD).right);
        let (time, values) = output(true, &[]);
        assert!(!observe(&plan, &setup, &trial, &time, &values, VDD).right);
    }

    #[test]
    fn pulse_trial_needs_a_full_pulse() {
        let plan = Plan { style: Style::Pulse, period: PERIOD, ramp: 0.01e-9 / 0.6 };
        let high = search(Role::High, true);
        let trial = Trial { edge: plan.edge(0), value: 1.3e-9 };
        let (time, values) = output(false, &[(plan.edge(0) + 0.1e-9, true), (plan.edge(0) + 0.3e-9, false)]);
        let outcome = observe(&plan, &high, &trial, &time, &values, VDD);
        assert!(outcome.right && (outcome.fall - 0.31e-9).abs() < 2e-12, "{outcome:?}");
        let (time, values) = output(false, &[(plan.edge(0) + 0.1e-9, true)]);
        assert!(!observe(&plan, &high, &trial, &time, &values, VDD).right);
    }

    #[test]
    fn searches_cover_each_role_and_edge() {
        let flop = Style::Flop.searches(&[0.01, 0.05855, 0.29634], 0.01);
        assert_eq!(flop.iter().filter(|search| search.role == Role::Setup).count(), 18);
        assert_eq!(flop.iter().filter(|search| search.role == Role::Hold).count(), 18);
        assert_eq!(flop.iter().filter(|search| search.role == Role::Low).count(), 2);
        let latch = Style::Latch.searches(&[0.01], 0.01);
        assert_eq!(latch.iter().filter(|search| search.role == Role::Low).count(), 0);
        let pulse = Style::Pulse.searches(&[0.01], 0.01);
        assert_eq!(pulse, vec![search(Role::High, true), search(Role::Low, true)]);
    }
}
