//! The characteriser. The work of each cell at each corner is split into
//! two jobs, its delay and energy tables and its setup, hold and pulse width
//! searches, and each job runs in an ngspice process of its own, which loads
//! the corner's models once. A table job runs one transient per
//! input transition, in which the cell runs its sequence into every load at
//! once. The waveforms come back as binary raw files and are measured here,
//! and every job's figures are then written as one Liberty file a corner.

pub mod constraint;
pub mod liberty;
pub mod measure;
pub mod model;
pub mod plan;
pub mod raw;
pub mod session;
pub mod setup;
pub mod verilog;

use std::collections::VecDeque;
use std::path::{Path, PathBuf};
use std::sync::Mutex;

use model::{Arc, Cell, Corner, InputPin, Kind, Leakage, Library, OutputPin, PinEnergy, Sense, Table, TimingType};
use plan::{Expect, Plan};
use session::Session;
use setup::{CellSetup, Grid, Setup};

pub struct Options {
    pub cells: Vec<String>,
    pub corners: Vec<String>,
    pub setup: PathBuf,
    pub root: PathBuf,
    pub out: PathBuf,
    pub jobs: Option<usize>,
}

const NS: f64 = 1e-9;
const PF: f64 = 1e-12;
/// Share of the swing between the 20 % and 80 % points of a straight ramp.
const SLEW_SHARE: f64 = 0.6;
/// Time each state is held before its leakage is read.
const LEAKAGE_HOLD: f64 = 1e-3;

/// The files written, one a line.
pub fn run(options: &Options) -> Result<Vec<String>, String> {
    let setup = Setup::read(&options.setup, &options.root)?;
    if options.cells.is_empty() || options.corners.is_empty() {
        return Err("ablat char needs at least one cell and one --corner".into());
    }
    let cells: Vec<CellSetup> = options.cells.iter().map(|name| setup.cell(name).cloned()).collect::<Result<_, _>>()?;
    let corners: Vec<Corner> = options.corners.iter().map(|name| setup.corner(name).cloned()).collect::<Result<_, _>>()?;

    let mut queue = VecDeque::new();
    for searches in [true, false] {
        for corner in 0..corners.len() {
            for (cell, entry) in cells.iter().enumerate() {
                if !searches || constraint::Style::of(&entry.kind).is_some() {
                    queue.push_back(Job { cell, corner, searches });
                }
            }
        }
    }
    let workers = options
        .jobs
        .unwrap_or_else(|| std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1))
        .clamp(1, queue.len());
    // ngspice's source and write commands split a path at white space and commas.
    if options.out.to_string_lossy().contains(|c: char| c.is_whitespace() || c == ',') {
        return Err(format!("{:?}: the output folder must have no white space or comma in its path", options.out.display().to_string()));
    }
    std::fs::create_dir_all(&options.out).map_err(|error| format!("{}: {error}", options.out.display()))?;
    let work = options.out.canonicalize().map_err(|error| format!("{}: {error}", options.out.display()))?.join("work");
    let queue = Mutex::new(queue);
    let done: Mutex<Vec<(Job, Result<Piece, String>)>> = Mutex::new(Vec::new());
    std::thread::scope(|scope| {
        for _ in 0..workers {
            scope.spawn(|| loop {
                let Some(job) = queue.lock().expect("the job queue").pop_front() else { break };
                let result = run_job(&setup, &cells, &corners, &work, &job);
                // After a failure the other workers finish their jobs and take no more.
                if result.is_err() {
                    queue.lock().expect("the job queue").clear();
                }
                done.lock().expect("the results").push((job, result));
            });
        }
    });

    let mut pieces = done.into_inner().map_err(|_| "a job thread panicked".to_string())?;
    pieces.sort_by_key(|(job, _)| (job.corner, job.cell, job.searches));
    let errors: Vec<String> = pieces.iter().filter_map(|(_, result)| result.as_ref().err().cloned()).collect();
    if !errors.is_empty() {
        return Err(errors.join("\nablat: "));
    }
    let mut measured: Vec<(usize, usize, Cell)> = Vec::new();
    for (job, piece) in pieces {
        match piece? {
            Piece::Tables(cell) => measured.push((job.cell, job.corner, cell)),
            Piece::Limits(found) => {
                let entry = measured
                    .iter_mut()
                    .find(|(cell, corner, _)| *cell == job.cell && *corner == job.corner)
                    .ok_or(format!("{}: limits with no tables", cells[job.cell].name))?;
                attach(&mut entry.2, found)?;
            }
        }
    }
    if measured.len() != cells.len() * corners.len() {
        return Err(format!("{} of {} cells and corners characterised", measured.len(), cells.len() * corners.len()));
    }

    let mut written = Vec::new();
    let lib_folder = options.out.join("lib");
    std::fs::create_dir_all(&lib_folder).map_err(|error| format!("{}: {error}", lib_folder.display()))?;
    let mut typical = None;
    for (index, corner) in corners.iter().enumerate() {
        let library = Library {
            name: "ablat".into(),
            corner: corner.clone(),
            cells: measured.iter().filter(|(_, at, _)| *at == index).map(|(_, _, cell)| cell.clone()).collect(),
        };
        let path = lib_folder.join(format!("ablat__{}.lib", corner.liberty_stem()));
        write_file(&path, &liberty::write(&library)?)?;
        written.push(path.display().to_string());
        if corner.name == setup.typical {
            typical = Some((library, format!("lib/ablat__{}.lib", corner.liberty_stem())));
        }
    }

    if let Some((library, source)) = typical {
        let folder = options.out.join("verilog");
        std::fs::create_dir_all(&folder).map_err(|error| format!("{}: {error}", folder.display()))?;
        for cell in &library.cells {
            let path = folder.join(format!("{}.v", cell.name));
            write_file(&path, &verilog::write(cell, &source, setup.verilog.slew_ns, setup.verilog.load_pf)?)?;
            written.push(path.display().to_string());
        }
    }
    Ok(written)
}

fn write_file(path: &Path, text: &str) -> Result<(), String> {
    std::fs::write(path, text).map_err(|error| format!("{}: {error}", path.display()))
}

/// One cell's work at one corner: its tables, or its setup, hold and width searches.
#[derive(Clone, Copy, Debug)]
struct Job {
    cell: usize,
    corner: usize,
    searches: bool,
}

enum Piece {
    Tables(Cell),
    Limits(constraint::Found),
}

/// Runs one job in a fresh ngspice process. Every later `source` in one
/// process took longer than the one before, so no process loads two corners.
fn run_job(setup: &Setup, cells: &[CellSetup], corners: &[Corner], work: &Path, job: &Job) -> Result<Piece, String> {
    let (cell, corner) = (&cells[job.cell], &corners[job.corner]);
    let part = if job.searches { "searches" } else { "tables" };
    let folder = work.join(&corner.name).join(format!("{}_{part}", cell.name));
    match job.searches {
        false => {
            let mut measured = characterise(setup, &[(job.cell, cell)], std::slice::from_ref(corner), &folder)?;
            Ok(Piece::Tables(measured.pop().ok_or(format!("{} {}: no tables", cell.name, corner.name))?.2))
        }
        true => {
            let ports = setup::subckt_ports(&cell.netlist, &cell.name)?;
            let bench = constraint::Bench {
                cell: &cell.name,
                kind: &cell.kind,
                ports: &ports,
                netlist: &cell.netlist,
                corner,
                setup: &setup.constraint,
                grid: setup.grid(cell, &corner.name)?,
                verilog_slew: setup.verilog.slew_ns,
            };
            let mut session = Session::start(&folder)?;
            let found = bench.run(&mut session, &setup.models, &folder)?;
            session.finish()?;
            Ok(Piece::Limits(found))
        }
    }
}

/// Puts a search's setup and hold on the data pin and its widths on the clock pin.
fn attach(cell: &mut Cell, found: constraint::Found) -> Result<(), String> {
    let (clock, data) = match &cell.kind {
        Kind::Flop { clock, data, .. } => (clock.clone(), Some(data.clone())),
        Kind::Latch { enable, data, .. } => (enable.clone(), Some(data.clone())),
        Kind::Pulse { clock, .. } => (clock.clone(), None),
        Kind::Buffer { .. } => return Err(format!("{}: a buffer has no limits", cell.name)),
    };
    fn pin<'a>(cell: &'a mut Cell, wanted: &str) -> Result<&'a mut InputPin, String> {
        let name = cell.name.clone();
        cell.inputs.iter_mut().find(|pin| pin.name == wanted).ok_or(format!("{name}: no pin {wanted}"))
    }
    if !found.constraints.is_empty() {
        let data = data.ok_or(format!("{}: setup and hold with no data pin", cell.name))?;
        pin(cell, &data)?.constraints.extend(found.constraints);
    }
    let clock = pin(cell, &clock)?;
    clock.min_pulse_width_high = found.high.or(clock.min_pulse_width_high);
    clock.min_pulse_width_low = found.low.or(clock.min_pulse_width_low);
    Ok(())
}

/// One session: every corner of the share, in the order given. A table job
/// gives it one cell and one corner.
fn characterise(setup: &Setup, share: &[(usize, &CellSetup)], corners: &[Corner], folder: &Path) -> Result<Vec<(usize, usize, Cell)>, String> {
    let mut session = Session::start(folder)?;
    let mut result = Vec::new();
    for (corner_index, corner) in corners.iter().enumerate() {
        let bench = Bench::new(setup, share, corner, folder)?;
        let deck = folder.join(format!("{}.cir", corner.name));
        write_file(&deck, &bench.deck(&setup.models)?)?;
        session.command(&format!("source {}", deck.display()))?;
        session.select(&bench.title)?;

        let mut tallies: Vec<Tally> = bench.cells.iter().map(Tally::new).collect();

        // Leakage first, because every energy is taken net of it. A cell that
        // stores nothing has one operating point a state, which ngspice solves
        // directly. A stored state is set by the sequence and held, with Gear
        // integration because trapezoidal steps of 20 ns already ring.
        for (cell_index, tally) in tallies.iter_mut().enumerate() {
            if !tally.plan.stores() {
                tally.operating_points(&mut session, &bench, cell_index)?;
            }
        }
        if tallies.iter().any(|tally| tally.plan.stores()) {
            let timing = bench.leakage_timing();
            session.command("option method=gear")?;
            let waves = transient(&mut session, &bench, &timing, &folder.join(format!("{}_leakage.raw", corner.name)))?;
            session.command("option method=trap")?;
            for (cell_index, tally) in tallies.iter_mut().enumerate() {
                tally.measure_leakage(&bench, cell_index, &timing, &waves)?;
            }
        }

        for slew_index in 0..bench.slews() {
            let timing = bench.timing(slew_index);
            let waves = transient(&mut session, &bench, &timing, &folder.join(format!("{}_{slew_index}.raw", corner.name)))?;
            for (cell_index, tally) in tallies.iter_mut().enumerate() {
                tally.measure(&bench, cell_index, slew_index, &timing, &waves)?;
            }
        }
        // A circuit holds its own copy of the models, so each corner's is removed once run.
        session.command("destroy all")?;
        session.command("remcirc")?;
        for ((order, bench_cell), tally) in share.iter().map(|(order, _)| order).zip(&bench.cells).zip(tallies) {
            result.push((*order, corner_index, tally.finish(bench_cell.setup, bench_cell.grid)?));
        }
    }
    session.finish()?;
    Ok(result)
}

/// Sets every input source to the timing's sequence, runs one transient and reads its waveforms.
fn transient(session: &mut Session, bench: &Bench, timing: &Timing, raw: &Path) -> Result<raw::Waves, String> {
    for (cell_index, bench_cell) in bench.cells.iter().enumerate() {
        for (pin, points) in bench.sources(cell_index, timing) {
            for load_index in 0..bench_cell.grid.loads_pf.len() {
                let source = format!("v{}_{}", pin, tag(cell_index, load_index));
                session.command(&format!("alter @{source}[pwl] = [ {points} ]"))?;
            }
        }
    }
    session.command(&format!("tran {:e} {:e} 0 {:e}", timing.max_step, timing.stop, timing.max_step))?;
    session.command(&format!("write {} {}", raw.display(), bench.vectors().join(" ")))?;
    let bytes = std::fs::read(raw).map_err(|error| format!("{}: {error}", raw.display()))?;
    let waves = raw::read(&bytes).map_err(|error| format!("{}: {error}", raw.display()))?;
    std::fs::remove_file(raw).map_err(|error| format!("{}: {error}", raw.display()))?;
    Ok(waves)
}

fn tag(cell: usize, load: usize) -> String {
    format!("c{cell}l{load}")
}

/// Step times of one transient, in seconds.
pub struct Timing {
    /// Full input ramp of each cell of the bench.
    pub ramps: Vec<f64>,
    pub slot: f64,
    pub stop: f64,
    pub max_step: f64,
}

impl Timing {
    fn step_start(&self, step: usize) -> f64 {
        (step + 1) as f64 * self.slot
    }
}

struct BenchCell<'a> {
    setup: &'a CellSetup,
    plan: Plan,
    ports: Vec<String>,
    grid: &'a Grid,
}

/// One corner's circuit for a share of cells.
struct Bench<'a> {
    title: String,
    corner: &'a Corner,
    cells: Vec<BenchCell<'a>>,
}

impl<'a> Bench<'a> {
    fn new(setup: &'a Setup, share: &[(usize, &'a CellSetup)], corner: &'a Corner, folder: &Path) -> Result<Bench<'a>, String> {
        let session = folder.file_name().map(|name| name.to_string_lossy().to_string()).unwrap_or_default();
        let mut cells = Vec::new();
        for (_, cell) in share {
            let ports = setup::subckt_ports(&cell.netlist, &cell.name)?;
            let grid = setup.grid(cell, &corner.name)?;
            cells.push(BenchCell { setup: cell, plan: Plan::new(&cell.kind), ports, grid });
        }
        let counts: std::collections::BTreeSet<usize> = cells.iter().map(|cell| cell.grid.slews_ns.len()).collect();
        if counts.len() > 1 {
            return Err(format!("{}: the cells of one session have grids of {counts:?} input transitions", corner.name));
        }
        Ok(Bench { title: format!("ablat char {} {session}", corner.name), corner, cells })
    }

    fn slews(&self) -> usize {
        self.cells.first().map(|cell| cell.grid.slews_ns.len()).unwrap_or(0)
    }

    /// One slot fits the longest ramp and settling time of the cells at this point.
    fn timing(&self, slew_index: usize) -> Timing {
        let ramps: Vec<f64> = self.cells.iter().map(|cell| cell.grid.slews_ns[slew_index] * NS / SLEW_SHARE).collect();
        let settle = self.cells.iter().map(|cell| cell.grid.settle_ns * NS).fold(0.0, f64::max);
        let slot = ramps.iter().cloned().fold(0.0, f64::max) + settle;
        let steps = self.cells.iter().map(|cell| cell.plan.steps.len()).max().unwrap_or(0);
        let longest = ramps.iter().cloned().fold(0.0, f64::max);
        Timing { ramps, slot, stop: (steps as f64 + 1.05) * slot, max_step: (longest / 4.0).clamp(5e-12, 50e-12) }
    }

    /// The sequence at the sharpest input transition, each state held for
    /// LEAKAGE_HOLD. A stored node can take far longer than a step of the
    /// other transients to settle, so leakage comes from this one only.
    fn leakage_timing(&self) -> Timing {
        let ramps: Vec<f64> = self.cells.iter().map(|cell| cell.grid.slews_ns[0] * NS / SLEW_SHARE).collect();
        let steps = self.cells.iter().map(|cell| cell.plan.steps.len()).max().unwrap_or(0);
        Timing { ramps, slot: LEAKAGE_HOLD, stop: (steps as f64 + 1.05) * LEAKAGE_HOLD, max_step: LEAKAGE_HOLD / 50.0 }
    }

    /// PWL points of every input of one cell, as "t v t v ...".
    fn sources(&self, cell: usize, timing: &Timing) -> Vec<(String, String)> {
        let plan = &self.cells[cell].plan;
        let ramp = timing.ramps[cell];
        let vdd = self.corner.vdd;
        let mut result = Vec::new();
        for (pin_index, pin) in plan.inputs.iter().enumerate() {
            let mut level = plan.start_levels()[pin_index];
            let mut points = vec![(0.0, if level { vdd } else { 0.0 })];
            for (step_index, step) in plan.steps.iter().enumerate() {
                if &step.pin != pin {
                    continue;
                }
                let start = timing.step_start(step_index);
                points.push((start, if level { vdd } else { 0.0 }));
                level = step.rising;
                points.push((start + ramp, if level { vdd } else { 0.0 }));
            }
            points.push((timing.stop, if level { vdd } else { 0.0 }));
            let text: Vec<String> = points.iter().map(|(time, value)| format!("{time:e} {value}")).collect();
            result.push((pin.to_lowercase(), text.join(" ")));
        }
        result
    }

    fn deck(&self, models: &Path) -> Result<String, String> {
        let corner = self.corner;
        let mut lines = vec![
            self.title.clone(),
            "* written by ablat char".to_string(),
            format!(".lib {} {}", models.display(), corner.process),
            format!(".temp {}", corner.temp),
            // An unloaded output holds a few femtocoulombs, below the default chgtol of 10 fC,
            // and with it the time step ran over its 15 ps edge.
            ".options trtol=1 chgtol=1e-16".to_string(),
        ];
        for netlist in self.cells.iter().map(|cell| &cell.setup.netlist).collect::<std::collections::BTreeSet<_>>() {
            lines.push(format!(".include {}", netlist.display()));
        }
        let timing = self.timing(0);
        for (cell_index, BenchCell { setup: cell, plan, ports, grid }) in self.cells.iter().enumerate() {
            let sources = self.sources(cell_index, &timing);
            for (load_index, load) in grid.loads_pf.iter().enumerate() {
                let tag = tag(cell_index, load_index);
                lines.push(String::new());
                lines.push(format!("* {}, {load} pF", cell.name));
                lines.push(format!("Vpwr_{tag} pwr_{tag} 0 {}", corner.vdd));
                for (pin, points) in &sources {
                    lines.push(format!("V{pin}_{tag} {pin}_{tag} 0 pwl({points})"));
                }
                let mut nets = Vec::new();
                for port in ports {
                    let net = match port.as_str() {
                        "VPWR" | "VPB" => format!("pwr_{tag}"),
                        "VGND" | "VNB" => "0".to_string(),
                        name if plan.inputs.iter().any(|pin| pin == name) || *name == plan.output => {
                            format!("{}_{tag}", name.to_lowercase())
                        }
                        other => return Err(format!("{}: port {other} is neither a supply nor a pin of its kind", cell.name)),
                    };
                    nets.push(net);
                }
                lines.push(format!("X{tag} {} {}", nets.join(" "), cell.name));
                if *load > 0.0 {
                    lines.push(format!("Cload_{tag} {}_{tag} 0 {:e}", plan.output.to_lowercase(), load * PF));
                }
            }
        }
        lines.push(".end".into());
        Ok(lines.join("\n") + "\n")
    }

    fn vectors(&self) -> Vec<String> {
        let mut names = Vec::new();
        for (cell_index, BenchCell { plan, grid, .. }) in self.cells.iter().enumerate() {
            for load_index in 0..grid.loads_pf.len() {
                let tag = tag(cell_index, load_index);
                for pin in &plan.inputs {
                    let pin = pin.to_lowercase();
                    names.push(format!("v({pin}_{tag})"));
                    names.push(format!("i(v{pin}_{tag})"));
                }
                names.push(format!("v({}_{tag})", plan.output.to_lowercase()));
                names.push(format!("i(vpwr_{tag})"));
            }
        }
        names
    }
}

/// Figures of one cell gathered over the transients of one corner.
struct Tally {
    /// [arc][fall, rise][slew][load]
    delay: Vec<[Vec<Vec<f64>>; 2]>,
    transition: Vec<[Vec<Vec<f64>>; 2]>,
    energy: Vec<[Vec<Vec<f64>>; 2]>,
    /// [pin] of (state of the other pins, [fall, rise][slew])
    pin_energy: Vec<Vec<(Option<String>, [Vec<f64>; 2])>>,
    /// [pin][fall, rise], the greatest over the pin's states
    capacitance: Vec<[Option<f64>; 2]>,
    leakage: Vec<Leakage>,
    /// Power drawn from VPWR alone in each state, which the energies are taken net of
    supply_leakage: std::collections::BTreeMap<String, f64>,
    plan: Plan,
    name: String,
}

fn grid_of(grid: &Grid) -> Vec<Vec<f64>> {
    vec![vec![f64::NAN; grid.loads_pf.len()]; grid.slews_ns.len()]
}

impl Tally {
    fn new(bench_cell: &BenchCell) -> Tally {
        let (cell, grid, plan) = (bench_cell.setup, bench_cell.grid, bench_cell.plan.clone());
        let arcs = plan.arcs.len();
        let pins = plan.inputs.len();
        let both = || [grid_of(grid), grid_of(grid)];
        Tally {
            delay: (0..arcs).map(|_| both()).collect(),
            transition: (0..arcs).map(|_| both()).collect(),
            energy: (0..arcs).map(|_| both()).collect(),
            pin_energy: plan
                .inputs
                .iter()
                .map(|pin| {
                    let mut keys: Vec<Option<String>> =
                        plan.steps.iter().filter(|step| &step.pin == pin && step.pin_energy).map(|step| step.key.clone()).collect();
                    keys.dedup();
                    keys.sort();
                    keys.dedup();
                    keys.into_iter().map(|key| (key, [vec![f64::NAN; grid.slews_ns.len()], vec![f64::NAN; grid.slews_ns.len()]])).collect()
                })
                .collect(),
            capacitance: vec![[None, None]; pins],
            leakage: Vec::new(),
            supply_leakage: std::collections::BTreeMap::new(),
            plan,
            name: cell.name.clone(),
        }
    }

    fn measure(&mut self, bench: &Bench, cell: usize, slew_index: usize, timing: &Timing, waves: &raw::Waves) -> Result<(), String> {
        let grid = bench.cells[cell].grid;
        let vdd = bench.corner.vdd;
        let middle = grid.slews_ns.len() / 2;
        for (load_index, &load_pf) in grid.loads_pf.iter().enumerate() {
            let tag = tag(cell, load_index);
            let point = |step: usize, message: String| {
                let at = &self.plan.steps[step];
                format!(
                    "{} {}: slew {} ns, load {} pF, step {step} ({} {}): {message}",
                    self.name,
                    bench.corner.name,
                    grid.slews_ns[slew_index],
                    load_pf,
                    at.pin,
                    if at.rising { "rise" } else { "fall" }
                )
            };
            let output = waves.get(&format!("v({}_{tag})", self.plan.output.to_lowercase())).map_err(|error| format!("{}: {error}", self.name))?;
            let supply = waves.get(&format!("i(vpwr_{tag})")).map_err(|error| format!("{}: {error}", self.name))?;
            let time = &waves.time;

            for (step_index, step) in self.plan.steps.clone().iter().enumerate() {
                let start = timing.step_start(step_index);
                let end = start + timing.slot;
                let pin_index = self.plan.inputs.iter().position(|pin| pin == &step.pin).expect("a pin of the plan");
                let pin = step.pin.to_lowercase();
                let input = waves.get(&format!("v({pin}_{tag})")).map_err(|error| format!("{}: {error}", self.name))?;
                let input_current = waves.get(&format!("i(v{pin}_{tag})")).map_err(|error| format!("{}: {error}", self.name))?;
                let input_at = measure::single_crossing(time, input, vdd, 0.5, step.rising, start, end).map_err(|error| point(step_index, format!("{} {error}", step.pin)))?;

                // Each state's own leakage comes off on its side of the input's 50 % point,
                // and the load's share is the charge that it has taken by the end of the step.
                let energy_between = |from: f64, to: f64| -> Result<f64, String> {
                    let leakage = |state: String| {
                        self.supply_leakage.get(&state).copied().ok_or_else(|| point(step_index, format!("no leakage of state {state}")))
                    };
                    let switched = input_at.clamp(from, to);
                    let leakage_j = leakage(self.plan.state_before(step_index))? * (switched - from)
                        + leakage(self.plan.state(step_index))? * (to - switched);
                    let charge = -measure::integral(time, supply, from, to).map_err(|error| point(step_index, error))?;
                    let swing = measure::value_at(time, output, to) - measure::value_at(time, output, from);
                    Ok(measure::internal_energy(charge, vdd, leakage_j, load_pf * PF, swing))
                };
                let measured = step.expect != Expect::Init;
                let energy = if measured { energy_between(start, end)? } else { f64::NAN };

                match step.expect {
                    Expect::Init => {}
                    Expect::Quiet => {
                        let moves = measure::crossings(time, output, 0.5 * vdd, start, end);
                        if let Some((at, _)) = moves.first() {
                            return Err(point(step_index, format!("{} crosses 50 % at {:.4} ns and must hold", self.plan.output, at / NS)));
                        }
                    }
                    Expect::Arc(arc) => {
                        let edge = measure::output_edge(time, output, vdd, step.output, start, end)
                            .map_err(|error| point(step_index, format!("{} {error}", self.plan.output)))?;
                        let side = step.output as usize;
                        self.delay[arc][side][slew_index][load_index] = (edge.at - input_at) / NS;
                        self.transition[arc][side][slew_index][load_index] = edge.slew / NS;
                        self.energy[arc][side][slew_index][load_index] = energy / PF;
                    }
                    Expect::Pulse(arc) => {
                        let peak = measure::peak(time, output, start, end);
                        if peak < 0.9 * vdd {
                            return Err(point(step_index, format!("{} peaks at {:.0} % of VDD, below 90 %", self.plan.output, 100.0 * peak / vdd)));
                        }
                        let moves = measure::crossings(time, output, 0.5 * vdd, start, end);
                        let [(up, true), (down, false)] = moves.as_slice() else {
                            return Err(point(step_index, format!("{} crosses 50 % {} times, expected a pulse", self.plan.output, moves.len())));
                        };
                        let middle = 0.5 * (up + down);
                        let rise = measure::output_edge(time, output, vdd, true, start, middle)
                            .map_err(|error| point(step_index, format!("{} {error}", self.plan.output)))?;
                        let fall = measure::output_edge(time, output, vdd, false, middle, end)
                            .map_err(|error| point(step_index, format!("{} {error}", self.plan.output)))?;

                        // The edge's energy splits at the middle of the pulse, the load's
                        // charge going with the rise.
                        let energies = [energy_between(middle, end)?, energy_between(start, middle)?];
                        for (side, edge) in [(1, rise), (0, fall)] {
                            self.delay[arc][side][slew_index][load_index] = (edge.at - input_at) / NS;
                            self.transition[arc][side][slew_index][load_index] = edge.slew / NS;
                            self.energy[arc][side][slew_index][load_index] = energies[side] / PF;
                        }
                    }
                }
                measure::settled(time, output, vdd, step.output, end - 1e-15)
                    .map_err(|error| point(step_index, format!("{} {error}", self.plan.output)))?;

                if load_index == 0 && step.pin_energy {
                    // A pulse's whole energy is in its arcs, and the clock pin keeps none of it.
                    let (_, values) = self.pin_energy[pin_index].iter_mut().find(|(key, _)| *key == step.key).expect("a key of the plan");
                    values[step.rising as usize][slew_index] = if matches!(step.expect, Expect::Pulse(_)) { 0.0 } else { energy / PF };
                }
                if load_index == 0 && slew_index == middle && step.pin_energy {
                    let flowed = measure::integral(time, input_current, start, end).map_err(|error| point(step_index, error))?;
                    let charge = if step.rising { -flowed } else { flowed };
                    if charge <= 0.0 {
                        return Err(point(step_index, format!("{} draws {charge:e} C on its edge", step.pin)));
                    }
                    let greatest = &mut self.capacitance[pin_index][step.rising as usize];
                    *greatest = Some(greatest.unwrap_or(0.0).max(charge / vdd / PF));
                }
            }
        }
        Ok(())
    }

    /// Leakage of each state: the power of every source, the supply and the
    /// inputs held high, over the last tenth of its hold, which must agree with
    /// the tenth before it.
    fn measure_leakage(&mut self, bench: &Bench, cell: usize, timing: &Timing, waves: &raw::Waves) -> Result<(), String> {
        if !self.plan.stores() {
            return Ok(());
        }
        let vdd = bench.corner.vdd;
        let tag = tag(cell, 0);
        let vector = |name: String| waves.get(&name).map_err(|error| format!("{} {}: {error}", self.name, bench.corner.name));
        let output = vector(format!("v({}_{tag})", self.plan.output.to_lowercase()))?;
        let supply = vector(format!("i(vpwr_{tag})"))?;
        for (step_index, step) in self.plan.steps.iter().enumerate() {
            let end = timing.step_start(step_index) + timing.slot;
            let tail = end - 0.1 * timing.slot;
            let when = self.plan.state(step_index);
            let point = |message: String| format!("{} {}: leakage of {when}, held {:.1} us: {message}", self.name, bench.corner.name, timing.slot / 1e-6);
            measure::settled(&waves.time, output, vdd, step.output, end - 1e-15).map_err(|error| point(format!("{} {error}", self.plan.output)))?;
            let supply_w = -vdd * measure::mean(&waves.time, supply, tail, end).map_err(point)?;
            let earlier_w = -vdd * measure::mean(&waves.time, supply, tail - 0.1 * timing.slot, tail).map_err(point)?;
            if (supply_w - earlier_w).abs() > 0.01 * supply_w.abs() + 1e-12 {
                return Err(point(format!("VPWR still moves from {:.4} to {:.4} nW between the last two tenths", earlier_w / 1e-9, supply_w / 1e-9)));
            }
            self.supply_leakage.entry(when.clone()).or_insert(supply_w);
            let mut power = supply_w;
            for (pin, &high) in self.plan.inputs.iter().zip(&step.levels) {
                if high {
                    let current = vector(format!("i(v{}_{tag})", pin.to_lowercase()))?;
                    power -= vdd * measure::mean(&waves.time, current, tail, end).map_err(point)?;
                }
            }
            if !self.leakage.iter().any(|state| state.when == when) {
                self.leakage.push(Leakage { when, power_nw: power / 1e-9 });
            }
        }
        Ok(())
    }

    /// Leakage of each state of a cell that stores nothing, from an operating
    /// point with the inputs held at the state's levels.
    fn operating_points(&mut self, session: &mut Session, bench: &Bench, cell: usize) -> Result<(), String> {
        let vdd = bench.corner.vdd;
        let tag = tag(cell, 0);
        for step_index in 0..self.plan.steps.len() {
            let when = self.plan.state(step_index);
            if self.supply_leakage.contains_key(&when) {
                continue;
            }
            let levels = self.plan.steps[step_index].levels.clone();
            for (pin, &high) in self.plan.inputs.iter().zip(&levels) {
                let level = if high { vdd } else { 0.0 };
                for load in 0..bench.cells[cell].grid.loads_pf.len() {
                    let source = format!("v{}_{}", pin.to_lowercase(), self::tag(cell, load));
                    session.command(&format!("alter @{source}[pwl] = [ 0 {level} 1 {level} ]"))?;
                }
            }
            session.command("op")?;
            let mut names = vec![format!("i(vpwr_{tag})")];
            names.extend(self.plan.inputs.iter().map(|pin| format!("i(v{}_{tag})", pin.to_lowercase())));
            let currents = session.values(&names).map_err(|error| format!("{} {}: leakage of {when}: {error}", self.name, bench.corner.name))?;
            let supply_w = -vdd * currents[0];
            let inputs_w: f64 = levels.iter().zip(&currents[1..]).filter(|(&high, _)| high).map(|(_, current)| -vdd * current).sum();
            self.supply_leakage.insert(when.clone(), supply_w);
            self.leakage.push(Leakage { when, power_nw: (supply_w + inputs_w) / 1e-9 });
        }
        Ok(())
    }

    fn finish(self, cell: &CellSetup, grid: &Grid) -> Result<Cell, String> {
        let table = |values: &Vec<Vec<f64>>, what: &str| -> Result<Table, String> {
            if values.iter().flatten().any(|value| !value.is_finite()) {
                return Err(format!("{}: {what} has a point that no step measured", cell.name));
            }
            Ok(Table { slews_ns: grid.slews_ns.clone(), loads_pf: grid.loads_pf.clone(), values: values.clone() })
        };
        let mut arcs = Vec::new();
        for (index, arc) in self.plan.arcs.iter().enumerate() {
            let edge = arc.edge_triggered;
            let rise = Arc {
                related_pin: arc.related.clone(),
                timing_type: if edge { TimingType::RisingEdge } else { TimingType::Combinational },
                sense: if edge { Sense::NonUnate } else { Sense::PositiveUnate },
                when: None,
                cell_rise: Some(table(&self.delay[index][1], "cell_rise")?),
                cell_fall: None,
                rise_transition: Some(table(&self.transition[index][1], "rise_transition")?),
                fall_transition: None,
                rise_energy: Some(table(&self.energy[index][1], "rise_power")?),
                fall_energy: None,
            };
            let fall = Arc {
                cell_fall: Some(table(&self.delay[index][0], "cell_fall")?),
                fall_transition: Some(table(&self.transition[index][0], "fall_transition")?),
                fall_energy: Some(table(&self.energy[index][0], "fall_power")?),
                ..rise.clone()
            };
            // A pulse's rise and fall both follow the clock's rise, so each edge
            // is its own arc, as STA needs for a pulse_clock pin.
            // OpenSTA 3.1.0 averages internal_power groups of one related pin,
            // so the pulse's two energies stay in one group, on the rise arc.
            if matches!(cell.kind, Kind::Pulse { .. }) {
                arcs.push(Arc { fall_energy: fall.fall_energy.clone(), ..rise });
                arcs.push(Arc { sense: Sense::NegativeUnate, cell_rise: None, rise_transition: None, rise_energy: None, fall_energy: None, ..fall });
            } else {
                arcs.push(Arc { cell_rise: rise.cell_rise, rise_transition: rise.rise_transition, rise_energy: rise.rise_energy, ..fall });
            }
        }
        let max_transition = *grid.slews_ns.last().expect("a checked grid");
        let mut inputs = Vec::new();
        for (index, name) in self.plan.inputs.iter().enumerate() {
            let mut energy = Vec::new();
            for (key, [fall, rise]) in &self.pin_energy[index] {
                if rise.iter().chain(fall).any(|value| !value.is_finite()) {
                    return Err(format!("{}: pin {name} has a slew with no energy measured", cell.name));
                }
                energy.push(PinEnergy { when: key.clone(), slews_ns: grid.slews_ns.clone(), rise: rise.clone(), fall: fall.clone() });
            }
            let [fall_capacitance, rise_capacitance] = self.capacitance[index];
            let missing = || format!("{}: pin {name} has no capacitance measured", cell.name);
            inputs.push(InputPin {
                name: name.clone(),
                clock: matches!(&cell.kind, Kind::Flop { clock, .. } | Kind::Pulse { clock, .. } if clock == name)
                    || matches!(&cell.kind, Kind::Latch { enable, .. } if enable == name),
                rise_capacitance: rise_capacitance.ok_or_else(missing)?,
                fall_capacitance: fall_capacitance.ok_or_else(missing)?,
                max_transition,
                energy,
                constraints: Vec::new(),
                min_pulse_width_high: None,
                min_pulse_width_low: None,
            });
        }
        let area_um2 = setup::lef_area(&cell.lef, &cell.name)?;
        Ok(Cell {
            name: cell.name.clone(),
            kind: cell.kind.clone(),
            area_um2,
            inputs,
            outputs: vec![OutputPin { name: self.plan.output.clone(), max_capacitance: *grid.loads_pf.last().expect("a checked grid"), arcs }],
            leakage: self.leakage,
        })
    }
}
