//! What the characteriser measured for one corner, in Liberty's units: ns, pF,
//! pJ (internal energy per transition) and nW (leakage).

/// One operating point of the library, named as in the specification.
#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

/// The role of each signal pin, which fixes the stimulus, the arcs and the function.
#[derive(Clone, Debug, PartialEq)]
pub enum Kind {
    /// Edge-triggered on the rise of `clock`: `output` takes `data`.
    Flop { clock: String, data: String, output: String },
    /// Transparent while `enable` is high.
    Latch { enable: String, data: String, output: String },
    /// A pulse on `output` after each rise of `clock`, with no static function.
    Pulse { clock: String, output: String },
    /// `output` follows `input`.
    Buffer { input: String, output: String },
}

/// A table indexed by input transition (rows) and output load (columns).
#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub slews_ns: Vec<f64>,
    pub loads_pf: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

#[derive(Clone, Debug, PartialEq)]
pub enum TimingType {
    RisingEdge,
    Combinational,
}

#[derive(Clone, Debug, PartialEq)]
pub enum Sense {
    PositiveUnate,
    NegativeUnate,
    NonUnate,
}

/// One timing arc into an output pin, with its internal energy. A pulse
/// output's two arcs each hold one edge only.
#[derive(Clone, Debug, PartialEq)]
pub struct Arc {
    pub related_pin: String,
    pub timing_type: TimingType,
    pub sense: Sense,
    pub when: Option<String>,
    pub cell_rise: Option<Table>,
    pub cell_fall: Option<Table>,
    pub rise_transition: Option<Table>,
    pub fall_transition: Option<Table>,
    pub rise_energy: Option<Table>,
    pub fall_energy: Option<Table>,
}

/// The kind of a setup or hold group and the related pin's edge.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum ConstraintType {
    SetupRising,
    HoldRising,
    SetupFalling,
    HoldFalling,
}

/// A setup or hold table in ns, indexed by the data pin's transition (rows)
/// and the related pin's transition (columns), as the platform's libraries are.
#[derive(Clone, Debug, PartialEq)]
pub struct ConstraintTable {
    pub data_slews_ns: Vec<f64>,
    pub clock_slews_ns: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

/// Setup or hold of a data pin, for its rising (`rise`) and falling (`fall`) edge.
#[derive(Clone, Debug, PartialEq)]
pub struct Constraint {
    pub related_pin: String,
    pub timing_type: ConstraintType,
    pub rise: ConstraintTable,
    pub fall: ConstraintTable,
}

/// Internal energy of an input edge that moves no output, by input transition,
/// in one state of the other pins.
#[derive(Clone, Debug, PartialEq)]
pub struct PinEnergy {
    pub when: Option<String>,
    pub slews_ns: Vec<f64>,
    pub rise: Vec<f64>,
    pub fall: Vec<f64>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct InputPin {
    pub name: String,
    pub clock: bool,
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
    pub max_transition: f64,
    pub energy: Vec<PinEnergy>,
    pub constraints: Vec<Constraint>,
    /// Least high and low widths of a clock or enable pin, in ns
    pub min_pulse_width_high: Option<f64>,
    pub min_pulse_width_low: Option<f64>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct OutputPin {
    pub name: String,
    pub max_capacitance: f64,
    pub arcs: Vec<Arc>,
}

/// Leakage of one input and stored state, as a Liberty `when` over pin names.
#[derive(Clone, Debug, PartialEq)]
pub struct Leakage {
    pub when: String,
    pub power_nw: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Cell {
    pub name: String,
    pub kind: Kind,
    pub area_um2: f64,
    pub inputs: Vec<InputPin>,
    pub outputs: Vec<OutputPin>,
    pub leakage: Vec<Leakage>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Library {
    pub name: String,
    pub corner: Corner,
    pub cells: Vec<Cell>,
}

impl Kind {
    /// The input pins that the kind names, clock or enable first.
    pub fn inputs(&self) -> Vec<&str> {
        match self {
            Kind::Flop { clock, data, .. } => vec![clock, data],
            Kind::Latch { enable, data, .. } => vec![enable, data],
            Kind::Pulse { clock, .. } => vec![clock],
            Kind::Buffer { input, .. } => vec![input],
        }
    }

    pub fn output(&self) -> &str {
        match self {
            Kind::Flop { output, .. }
            | Kind::Latch { output, .. }
            | Kind::Pulse { output, .. }
            | Kind::Buffer { output, .. } => output,
        }
    }
}

impl InputPin {
    /// The pin's `capacitance`: the greater of the rise and fall figures.
    pub fn capacitance(&self) -> f64 {
        self.rise_capacitance.max(self.fall_capacitance)
    }
}

impl Cell {
    /// The cell's `cell_leakage_power`: the mean of its states, each taken as
    /// equally likely.
    pub fn leakage_nw(&self) -> f64 {
        self.leakage.iter().map(|state| state.power_nw).sum::<f64>() / self.leakage.len() as f64
    }

    /// Err unless the cell has every input that its kind names and the kind's
    /// output as its one output.
    pub fn check_pins(&self) -> Result<(), String> {
        for name in self.kind.inputs() {
            if !self.inputs.iter().any(|pin| pin.name == name) {
                return Err(format!("cell {}: its kind names input {name}, which it lacks", self.name));
            }
        }
        let output = self.kind.output();
        if self.outputs.len() != 1 || self.outputs[0].name != output {
            let names: Vec<&str> = self.outputs.iter().map(|pin| pin.name.as_str()).collect();
            return Err(format!("cell {}: outputs [{}] where its kind names {output}", self.name, names.join(", ")));
        }
        Ok(())
    }
}

impl Corner {
    /// Liberty file stem as the platform names its own: tt_025C_1v80, ss_n40C_1v60.
    pub fn liberty_stem(&self) -> String {
        let temp = self.temp.round() as i64;
        let temp = if temp < 0 { format!("n{:02}", -temp) } else { format!("{temp:03}") };
        let millivolts = (self.vdd * 100.0).round() as i64;
        format!("{}_{}C_{}v{:02}", self.process, temp, millivolts / 100, millivolts % 100)
    }
}
