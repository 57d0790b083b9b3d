//! The input sequence of each kind of cell. One transient runs the whole
//! sequence at one input transition, one step per slot, and every step names
//! what it measures and what the output must do.

use super::model::Kind;

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Expect {
    /// The output settles to the function's value; nothing is measured.
    Init,
    /// The output does not cross 50 %.
    Quiet,
    /// The output moves through one edge of arc `arc`.
    Arc(usize),
    /// The output rises and falls again, the two edges of arc `arc`.
    Pulse(usize),
}

#[derive(Clone, Debug, PartialEq)]
pub struct Step {
    pub pin: String,
    pub rising: bool,
    pub expect: Expect,
    /// The step gives the pin's own energy and capacitance.
    pub pin_energy: bool,
    /// For such a step, the levels of the other inputs as a Liberty `when`;
    /// None where the cell has no other input.
    pub key: Option<String>,
    /// Output level at the end of the step.
    pub output: bool,
    /// Input levels at the end of the step, in the order of `Plan::inputs`.
    pub levels: Vec<bool>,
}

/// An arc as the sequence exercises it.
#[derive(Clone, Debug, PartialEq)]
pub struct ArcPlan {
    pub related: String,
    pub edge_triggered: bool,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Plan {
    pub inputs: Vec<String>,
    pub output: String,
    pub arcs: Vec<ArcPlan>,
    pub steps: Vec<Step>,
}

use Expect::*;

impl Plan {
    pub fn new(kind: &Kind) -> Plan {
        // (pin, level, expect, pin energy)
        let (inputs, output, arcs, moves): (Vec<&str>, &str, Vec<ArcPlan>, Vec<(&str, bool, Expect, bool)>) = match kind {
            Kind::Flop { clock, data, output } => {
                let (c, d) = (clock.as_str(), data.as_str());
                (
                    vec![c, d],
                    output,
                    vec![ArcPlan { related: clock.clone(), edge_triggered: true }],
                    vec![
                        (c, true, Init, false),
                        (c, false, Quiet, false),
                        (d, true, Quiet, true),
                        (c, true, Arc(0), false),
                        (d, false, Quiet, true),
                        (d, true, Quiet, true),
                        (c, false, Quiet, false),
                        (c, true, Quiet, true),
                        (c, false, Quiet, true),
                        (d, false, Quiet, true),
                        (c, true, Arc(0), false),
                        (d, true, Quiet, false),
                        (d, false, Quiet, false),
                        (c, false, Quiet, false),
                        (c, true, Quiet, true),
                        (c, false, Quiet, true),
                    ],
                )
            }
            Kind::Latch { enable, data, output } => {
                let (e, d) = (enable.as_str(), data.as_str());
                (
                    vec![e, d],
                    output,
                    vec![
                        ArcPlan { related: data.clone(), edge_triggered: false },
                        ArcPlan { related: enable.clone(), edge_triggered: true },
                    ],
                    vec![
                        (e, true, Init, false),
                        (d, true, Arc(0), false),
                        (d, false, Arc(0), false),
                        (e, false, Quiet, false),
                        (d, true, Quiet, true),
                        (e, true, Arc(1), false),
                        (e, false, Quiet, true),
                        (e, true, Quiet, true),
                        (e, false, Quiet, false),
                        (d, false, Quiet, true),
                        (e, true, Arc(1), false),
                        (e, false, Quiet, false),
                        (e, true, Quiet, true),
                        (e, false, Quiet, true),
                    ],
                )
            }
            Kind::Pulse { clock, output } => {
                let c = clock.as_str();
                (
                    vec![c],
                    output,
                    vec![ArcPlan { related: clock.clone(), edge_triggered: false }],
                    vec![(c, true, Pulse(0), false), (c, false, Quiet, false), (c, true, Pulse(0), true), (c, false, Quiet, true)],
                )
            }
            Kind::Buffer { input, output } => {
                let a = input.as_str();
                (
                    vec![a],
                    output,
                    vec![ArcPlan { related: input.clone(), edge_triggered: false }],
                    vec![(a, true, Arc(0), true), (a, false, Arc(0), true)],
                )
            }
        };

        let mut levels = vec![false; inputs.len()];
        let mut stored = false;
        let mut steps = Vec::new();
        for (pin, level, expect, pin_energy) in moves {
            let index = inputs.iter().position(|name| *name == pin).expect("a pin of the sequence");
            let was = levels[index];
            levels[index] = level;
            stored = match kind {
                Kind::Flop { .. } if index == 0 && level && !was => levels[1],
                Kind::Latch { .. } if levels[0] => levels[1],
                Kind::Buffer { .. } => levels[0],
                _ => stored,
            };
            let others: Vec<String> = inputs
                .iter()
                .zip(&levels)
                .filter(|(name, _)| **name != pin)
                .map(|(name, &high)| if high { name.to_string() } else { format!("!{name}") })
                .collect();
            let key = (pin_energy && !others.is_empty()).then(|| others.join("&"));
            steps.push(Step { pin: pin.to_string(), rising: level, expect, pin_energy, key, output: stored, levels: levels.clone() });
        }
        Plan { inputs: inputs.into_iter().map(String::from).collect(), output: output.to_string(), arcs, steps }
    }

    /// Liberty `when` of the state at the end of step `index`. The output
    /// joins the inputs only while the cell stores it, so that the states of a
    /// latch cover every input combination.
    pub fn state(&self, index: usize) -> String {
        let step = &self.steps[index];
        self.state_of(&step.levels, step.output)
    }

    /// The state before step `index`; before the first, the start levels with the output low.
    pub fn state_before(&self, index: usize) -> String {
        match index.checked_sub(1) {
            Some(before) => self.state(before),
            None => self.state_of(&self.start_levels(), false),
        }
    }

    fn state_of(&self, levels: &[bool], output: bool) -> String {
        let mut terms: Vec<String> =
            self.inputs.iter().zip(levels).map(|(pin, &level)| if level { pin.clone() } else { format!("!{pin}") }).collect();
        let stores = match self.arcs.as_slice() {
            [ArcPlan { edge_triggered: true, .. }] => true,
            [_, _] => !levels[0],
            _ => false,
        };
        if stores {
            terms.push(if output { self.output.clone() } else { format!("!{}", self.output) });
        }
        terms.join("&")
    }

    /// Whether the cell holds a state that its inputs do not fix.
    pub fn stores(&self) -> bool {
        !self.arcs.is_empty() && !matches!(self.arcs.as_slice(), [ArcPlan { edge_triggered: false, .. }])
    }

    /// Input levels before the first step.
    pub fn start_levels(&self) -> Vec<bool> {
        vec![false; self.inputs.len()]
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn flop() -> Plan {
        Plan::new(&Kind::Flop { clock: "CLK".into(), data: "D".into(), output: "Q".into() })
    }

    #[test]
    fn flop_captures_on_the_clock_rise_only() {
        let plan = flop();
        let outputs: Vec<bool> = plan.steps.iter().map(|step| step.output).collect();
        assert_eq!(outputs, [false, false, false, true, true, true, true, true, true, true, false, false, false, false, false, false]);
        let arcs: Vec<(usize, bool)> =
            plan.steps.iter().enumerate().filter(|(_, step)| step.expect == Arc(0)).map(|(index, step)| (index, step.output)).collect();
        assert_eq!(arcs, [(3, true), (10, false)]);
    }

    #[test]
    fn flop_visits_every_input_and_stored_state() {
        let plan = flop();
        let mut states: Vec<String> = (0..plan.steps.len()).map(|index| plan.state(index)).collect();
        states.sort();
        states.dedup();
        assert_eq!(states.len(), 8, "{states:?}");
    }

    #[test]
    fn latch_follows_data_while_enabled() {
        let plan = Plan::new(&Kind::Latch { enable: "GATE".into(), data: "D".into(), output: "Q".into() });
        let outputs: Vec<bool> = plan.steps.iter().map(|step| step.output).collect();
        assert_eq!(outputs, [false, true, false, false, false, true, true, true, true, true, false, false, false, false]);
        assert_eq!(plan.state(4), "!GATE&D&!Q");
        assert_eq!(plan.state(1), "GATE&D");
        let mut states: Vec<String> = (0..plan.steps.len()).map(|index| plan.state(index)).collect();
        states.sort();
        states.dedup();
        assert_eq!(states, ["!GATE&!D&!Q", "!GATE&!D&Q", "!GATE&D&!Q", "!GATE&D&Q", "GATE&!D", "GATE&D"]);
    }

    #[test]
    fn clock_energy_in_both_stored_states() {
        let plan = flop();
        let mut keys: Vec<(String, bool, String)> = plan
            .steps
            .iter()
            .filter(|step| step.pin_energy)
            .map(|step| (step.pin.clone(), step.rising, step.key.clone().unwrap()))
            .collect();
        keys.sort();
        let expected = [
            ("CLK", false, "!D"),
            ("CLK", false, "D"),
            ("CLK", true, "!D"),
            ("CLK", true, "D"),
            ("D", false, "!CLK"),
            ("D", false, "CLK"),
            ("D", true, "!CLK"),
            ("D", true, "CLK"),
        ];
        assert_eq!(keys, expected.map(|(pin, rising, key)| (pin.to_string(), rising, key.to_string())));
    }

    #[test]
    fn every_pin_has_a_quiet_rise_and_fall_or_an_arc() {
        for kind in [
            Kind::Flop { clock: "CLK".into(), data: "D".into(), output: "Q".into() },
            Kind::Latch { enable: "GATE".into(), data: "D".into(), output: "Q".into() },
            Kind::Pulse { clock: "CLK".into(), output: "P".into() },
            Kind::Buffer { input: "A".into(), output: "Y".into() },
        ] {
            let plan = Plan::new(&kind);
            for pin in &plan.inputs {
                let keys: Vec<Option<String>> =
                    plan.steps.iter().filter(|step| &step.pin == pin && step.pin_energy).map(|step| step.key.clone()).collect();
                for key in &keys {
                    for rising in [true, false] {
                        assert!(
                            plan.steps.iter().any(|step| &step.pin == pin && step.rising == rising && step.pin_energy && &step.key == key),
                            "{kind:?} {pin} {rising} {key:?}"
                        );
                    }
                }
            }
        }
    }
}
