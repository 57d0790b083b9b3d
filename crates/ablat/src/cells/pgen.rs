//! ab_pgen_1: a pulse generator that drives P high for a short time after
//! each rising edge of CLK.
//!
//! The rows hold, left to right, the inverting stage, the delay stages with
//! the trim load after the last one, the output driver and the pass pair.
//! Each group's gates share a poly bar in the band with one contact beside
//! the group, and its outputs leave along the band on li1. The two nets that
//! skip groups run on met1: s0 to the pass pair's sources over the nMOS row,
//! and the last stage's output to the pass pair's gates over the pMOS row.

use geometry::{Cell, Direction, Layer, Rect};

use crate::cdl::Subckt;
use crate::draw::{self, rules::*};
use crate::rows::{Align, Column, Gate, Node, Placement, Polarity};
use crate::template::Template;
use crate::wire::*;

pub const NAME: &str = "ab_pgen_1";

/// Delay stages between s0 and the pass pair's gates
const STAGES: usize = 1;

/// Parallel devices of each group
const INVERTER_N: &[&str] = &["XMN0A", "XMN0B", "XMN0C"];
const INVERTER_P: &[&str] = &["XMP0"];
const PASS_N: &[&str] = &["XMNGA", "XMNGB", "XMNGC"];
const PASS_P: &[&str] = &["XMPGA", "XMPGB"];
const DRIVER_N: &[&str] = &["XMNOA", "XMNOB"];
const DRIVER_P: &[&str] = &["XMPOA", "XMPOB", "XMPOC"];

/// met1 tracks, on the platform's met1 grid
const TRACK_S0: i64 = 925;
const TRACK_GATE: i64 = 2405;

/// The platform's cells draw npc up to their own edge, so ours stays this far
/// inside the cell to keep the kit's npc spacing across the abutment.
const NPC_EDGE: i64 = 270;

/// Room in the node before each stage for the input contact, which must
/// clear the poly of the gate before it.
const INPUT_ROOM: i64 = 100;
/// Room in a stage's diffusion break for the inner node's gate contact.
const INNER_ROOM: i64 = 20;

struct Stage {
    inner: String,
    output: String,
    first_n: String,
    first_p: String,
    second_n: String,
    second_p: String,
    trim: Option<String>,
}

fn stages() -> Vec<Stage> {
    (1..=STAGES)
        .map(|k| Stage {
            inner: format!("c{k}"),
            output: format!("s{k}"),
            first_n: format!("XMN{k}A"),
            first_p: format!("XMP{k}A"),
            second_n: format!("XMN{k}B"),
            second_p: format!("XMP{k}B"),
            trim: (k == STAGES).then(|| format!("XMT{k}")),
        })
        .collect()
}

/// The net each row has at a node, or none where no device of the row stands beside it.
type Nets<'a> = (Option<&'a str>, Option<&'a str>);

/// Devices in one diffusion run: a gate column for each finger, the node
/// columns between them, the nets at its two ends, and extra width and the
/// contacts' place for the node at its west end.
struct Group<'a> {
    fingers: Vec<(Gate<'a>, Gate<'a>)>,
    nodes: Vec<Column<'a>>,
    west: Nets<'a>,
    east: Nets<'a>,
    room: i64,
    align: Align,
}

/// One finger for each device, the two lists aligned to the east end or the
/// west end; `net(i)` names the n and p nets of node i.
fn parallel<'a>(n: &[&'a str], p: &[&'a str], east_aligned: bool, net: impl Fn(usize) -> (&'a str, &'a str)) -> Group<'a> {
    let count = n.len().max(p.len());
    let pick = |list: &[&'a str], finger: usize| -> Option<&'a str> {
        let offset = if east_aligned { count - list.len() } else { 0 };
        finger.checked_sub(offset).and_then(|index| list.get(index).copied())
    };
    let fingers: Vec<(Gate<'a>, Gate<'a>)> = (0..count)
        .map(|finger| {
            let gate = |device: Option<&'a str>| device.map_or(Gate::Empty, Gate::Device);
            (gate(pick(n, finger)), gate(pick(p, finger)))
        })
        .collect();
    let nets = |index: usize| -> Nets<'a> {
        let (n_net, p_net) = net(index);
        let beside = |list: &[&'a str]| {
            let west = index.checked_sub(1).and_then(|finger| pick(list, finger));
            west.or(pick(list, index)).is_some()
        };
        (beside(n).then_some(n_net), beside(p).then_some(p_net))
    };
    let contact = |net: Option<&'a str>| net.map_or(Node::Empty, Node::Contact);
    // both rows' contacts on one line, towards the finger that has both halves
    let whole = |finger: usize| matches!(fingers[finger], (Gate::Device(_), Gate::Device(_)));
    let nodes = (1..count)
        .map(|index| {
            let (n, p) = nets(index);
            let align = match (whole(index - 1), whole(index)) {
                (true, false) => Align::Left,
                (false, true) => Align::Right,
                _ => Align::Centre,
            };
            Column::Node { n: contact(n), p: contact(p), extra: 0, align }
        })
        .collect();
    Group { fingers, nodes, west: nets(0), east: nets(count), room: 0, align: Align::Centre }
}

/// The node between two groups: shared where the nets agree, broken where they differ.
fn join<'a>(west: Nets<'a>, east: Nets<'a>) -> (Node<'a>, Node<'a>) {
    let row = |a: Option<&'a str>, b: Option<&'a str>| match (a, b) {
        (Some(a), Some(b)) if a != b => Node::Break(a, b),
        (Some(net), _) | (None, Some(net)) => Node::Contact(net),
        (None, None) => Node::Empty,
    };
    (row(west.0, east.0), row(west.1, east.1))
}

fn columns<'a>(stages: &'a [Stage], inverter_length: i64) -> Vec<Column<'a>> {
    let supply = ("VGND", "VPWR");
    let inverter_count = INVERTER_N.len().max(INVERTER_P.len());
    let mut inverter = parallel(INVERTER_N, INVERTER_P, true, |index| if (inverter_count - index) % 2 == 0 { supply } else { ("s0", "s0") });
    // the clock contact sits west of the first s0 strip, its npc clear of the edge
    let base = DIFF_ENCLOSE_LICON + LICON + LICON_GATE;
    if inverter_count % 2 == 0 {
        let needed = NPC_EDGE + NPC_ENCLOSE_LICON + LICON + LI_SPACE - LICON_GATE - inverter_length - ROW_MARGIN;
        inverter.room = (needed - base).max(0);
    } else if inverter_count == 1 {
        let needed = NPC_EDGE + NPC_ENCLOSE_LICON + LICON + LI_SPACE + LICON + LICON_GATE - ROW_MARGIN;
        inverter.room = (needed - base).max(0);
        inverter.align = Align::Right;
    }
    let driver_count = DRIVER_N.len().max(DRIVER_P.len());
    let driver = parallel(DRIVER_N, DRIVER_P, true, |index| if (driver_count - index) % 2 == 0 { supply } else { ("P", "P") });
    let pass = parallel(PASS_N, PASS_P, false, |index| if index % 2 == 0 { ("s0", "VPWR") } else { ("pb", "pb") });

    let mut groups = vec![inverter];
    for stage in stages {
        let inner = Node::Break(&stage.inner, &stage.output);
        groups.push(Group {
            fingers: vec![
                (Gate::Device(&stage.first_n), Gate::Device(&stage.first_p)),
                (Gate::Device(&stage.second_n), Gate::Device(&stage.second_p)),
            ],
            nodes: vec![Column::Node { n: inner, p: inner, extra: INNER_ROOM, align: Align::Centre }],
            west: (Some("VGND"), Some("VPWR")),
            east: (Some("VGND"), Some("VPWR")),
            room: INPUT_ROOM,
            align: Align::Centre,
        });
        if let Some(trim) = &stage.trim {
            groups.push(Group {
                fingers: vec![(Gate::Device(trim), Gate::Span)],
                nodes: Vec::new(),
                west: (Some("VGND"), Some("VPWR")),
                east: (Some("VGND"), Some("VPWR")),
                room: 0,
                align: Align::Centre,
            });
        }
    }
    groups.push(driver);
    groups.push(pass);

    let mut columns = Vec::new();
    let mut west: Nets = (None, None);
    for group in &groups {
        let (n, p) = join(west, group.west);
        columns.push(Column::Node { n, p, extra: group.room, align: group.align });
        for (finger, (n, p)) in group.fingers.iter().enumerate() {
            columns.push(Column::Gate { n: *n, p: *p });
            columns.extend(group.nodes.get(finger).copied());
        }
        west = group.east;
    }
    let (n, p) = join(west, (None, None));
    columns.push(Column::Node { n, p, extra: 0, align: Align::Centre });

    // A row with no device under a gate runs its diffusion on where both
    // sides hold the same net, and otherwise widens the node before it to
    // keep the kit's diffusion spacing.
    let row = |column: &Column<'a>, polarity: Polarity| match (column, polarity) {
        (Column::Node { n, .. }, Polarity::N) | (Column::Node { p: n, .. }, Polarity::P) => Some(*n),
        _ => None,
    };
    for index in 1..columns.len() - 1 {
        for polarity in [Polarity::N, Polarity::P] {
            let Column::Gate { n, p } = &mut columns[index] else { continue };
            let gate = if polarity == Polarity::N { n } else { p };
            if *gate != Gate::Empty {
                continue;
            }
            let west = match row(&columns[index - 1], polarity) {
                Some(Node::Contact(net)) | Some(Node::Break(_, net)) => net,
                _ => continue,
            };
            let east = match row(&columns[index + 1], polarity) {
                Some(Node::Contact(net)) | Some(Node::Break(net, _)) => net,
                _ => continue,
            };
            if west == east {
                if let Column::Gate { n, p } = &mut columns[index] {
                    *(if polarity == Polarity::N { n } else { p }) = Gate::Span;
                }
            } else if let Column::Node { extra, .. } = &mut columns[index - 1] {
                *extra += 2 * (DIFF_SPACE - POLY_WIDTH);
            }
        }
    }
    columns
}

/// Node columns that hold a contact of `net`.
fn net_columns(placement: &Placement, net: &str) -> Vec<usize> {
    (0..placement.contacts.len()).filter(|&column| placement.contacts[column].iter().any(|(_, name, _)| name == net)).collect()
}

/// Joins the halves of each finger across the band, or runs a one-row gate
/// to the bar, and lays the bar from the landing across the group to `east`.
fn bars<'a>(cell: &mut Cell, placement: &Placement, n: &[&'a str], p: &[&'a str], landing: Rect, east: i64) {
    let mut west = landing.x0;
    let partner = |list: &[&'a str], gate: Rect| list.iter().copied().find(|other| placement.gate(other).centre().0 == gate.centre().0);
    for &device in n.iter().chain(p) {
        let gate = placement.gate(device);
        west = west.min(gate.x0);
        if n.contains(&device) {
            match partner(p, gate) {
                Some(p_device) => bridge(cell, placement, device, p_device),
                None => riser(cell, placement, device, Polarity::N, landing.y1),
            }
        } else if partner(n, gate).is_none() {
            riser(cell, placement, device, Polarity::P, landing.y0);
        }
    }
    cell.rect(Layer::Poly, Rect::new(west, landing.y0, east, landing.y1));
}

pub fn draw(template: &Template, subckt: &Subckt) -> Result<Cell, String> {
    let stages = stages();
    let inverter_length = INVERTER_N.iter().chain(INVERTER_P).map(|name| subckt.device(name).map(|device| device.length)).collect::<Result<Vec<_>, _>>()?;
    let height = template.site.height;
    let columns = columns(&stages, inverter_length.into_iter().max().unwrap_or(POLY_WIDTH));
    let (mut cell, placement) = place_cell(NAME, template, subckt, &["CLK", "VGND", "VNB", "VPB", "VPWR", "P"], &columns)?;

    // rails
    for column in 0..columns.len() {
        let ground = placement.cuts_of(column, Polarity::N, "VGND");
        if !ground.is_empty() {
            cover(&mut cell, &ground, 0, i64::MIN);
        }
        let power = placement.cuts_of(column, Polarity::P, "VPWR");
        if !power.is_empty() {
            cover(&mut cell, &power, i64::MAX, height);
        }
    }

    // s0: the inverting stage's outputs, joined on the low row
    let inverter_gates: Vec<Rect> = INVERTER_N.iter().chain(INVERTER_P).map(|device| placement.gate(device)).collect();
    let inverter_west = inverter_gates.iter().map(|gate| gate.x0).min().unwrap();
    let inverter_east = inverter_gates.iter().map(|gate| gate.x1).max().unwrap();
    let s0_columns: Vec<usize> = net_columns(&placement, "s0");
    let inverter_s0: Vec<usize> = s0_columns.iter().copied().filter(|&column| placement.centre(column) < inverter_east).collect();
    let s0_strips: Vec<i64> = inverter_s0
        .iter()
        .map(|&column| net_strip(&mut cell, &placement, column, "s0", ROW_LOW - LI_WIDTH / 2, ROW_HIGH + LI_WIDTH / 2))
        .collect::<Result<_, _>>()?;
    let (Some(&s0_first), Some(&s0_out)) = (s0_strips.first(), s0_strips.last()) else {
        return Err("the inverting stage has no output node".into());
    };
    if s0_strips.len() > 1 {
        cell.rect(Layer::Li1, Rect::new(s0_first - LI_WIDTH / 2, ROW_LOW - LI_WIDTH / 2, s0_out + LI_WIDTH / 2, ROW_LOW + LI_WIDTH / 2));
    }
    draw::mcon(&mut cell, s0_first, TRACK_S0, true);
    let mut s0_vias = vec![s0_first];

    // CLK: a contact on a ground node between the inverting stage's gates, or
    // else west of its first s0 strip, and a bar across its gates
    let interior_supply = (0..columns.len()).find(|&column| {
        let x = placement.centre(column);
        x > inverter_west && x < inverter_east && !placement.cuts_of(column, Polarity::N, "VGND").is_empty()
    });
    let (clock_x, clock_pad_shape) = match interior_supply {
        Some(column) => (placement.centre(column), Pad::Across),
        None => (s0_first - LI_WIDTH / 2 - LI_SPACE - LICON / 2, Pad::Along),
    };
    let clock_device = if INVERTER_N.len() >= INVERTER_P.len() { INVERTER_N[0] } else { INVERTER_P[0] };
    let (clock_landing, clock_pad) = gate_contact(&mut cell, &placement, clock_device, clock_x, ROW_HIGH, clock_pad_shape);
    bars(&mut cell, &placement, INVERTER_N, INVERTER_P, clock_landing, inverter_east);

    // delay stages: the input on the high row, and the inner node's contact on
    // the low row, its bar passing under the output strip to the second gate
    let mut previous = s0_out;
    for stage in &stages {
        let first_gate = placement.gate(&stage.first_n);
        bridge(&mut cell, &placement, &stage.first_n, &stage.first_p);
        bridge(&mut cell, &placement, &stage.second_n, &stage.second_p);
        let input_x = first_gate.x1 + LICON_GATE - LI_SPACE - LICON / 2;
        let (_, input_pad) = gate_contact(&mut cell, &placement, &stage.first_n, input_x, ROW_HIGH, Pad::Along);
        cell.rect(Layer::Li1, Rect::new(previous - LI_WIDTH / 2, ROW_HIGH - LI_WIDTH / 2, input_pad.x1, ROW_HIGH + LI_WIDTH / 2));

        let column = net_columns(&placement, &stage.inner)[0];
        let inner_strip = net_strip(&mut cell, &placement, column, &stage.inner, i64::MAX, i64::MIN)?;
        let output_strip = net_strip(&mut cell, &placement, column, &stage.output, i64::MAX, i64::MIN)?;
        let inner_x = first_gate.x1 + POLY_SPACE + POLY_ENCLOSE_LICON + LICON / 2;
        let (inner_landing, inner_pad) = gate_contact(&mut cell, &placement, &stage.second_n, inner_x, ROW_LOW, Pad::Along);
        cell.rect(Layer::Li1, Rect::new(inner_strip - LI_WIDTH / 2, inner_pad.y0, inner_pad.x1, inner_pad.y1));
        if let Some(trim) = &stage.trim {
            let trim_gate = placement.gate(trim);
            cell.rect(Layer::Poly, Rect::new(inner_landing.x0, inner_landing.y0, trim_gate.x1, inner_landing.y1));
            riser(&mut cell, &placement, trim, Polarity::N, inner_landing.y1);
        }
        previous = output_strip;
    }

    // pb: a contact east of the driver, and a bar across its gates
    let driver_gates: Vec<Rect> = DRIVER_N.iter().chain(DRIVER_P).map(|device| placement.gate(device)).collect();
    let driver_east = driver_gates.iter().map(|gate| gate.x1).max().unwrap();
    let driver_device = if DRIVER_N.len() >= DRIVER_P.len() { DRIVER_N[DRIVER_N.len() - 1] } else { DRIVER_P[DRIVER_P.len() - 1] };
    let driver_x = driver_east + POLY_ENCLOSE_LICON + LICON / 2;
    let (driver_landing, driver_pad) = gate_contact(&mut cell, &placement, driver_device, driver_x, ROW_LOW, Pad::Across);
    bars(&mut cell, &placement, DRIVER_N, DRIVER_P, driver_landing, driver_landing.x1);

    // P: the driver's outputs, joined on the high row
    let p_columns = net_columns(&placement, "P");
    let p_strips: Vec<i64> = p_columns.iter().map(|&column| net_strip(&mut cell, &placement, column, "P", ROW_HIGH - LI_WIDTH / 2, ROW_HIGH + LI_WIDTH / 2)).collect::<Result<_, _>>()?;
    let mut p_shapes: Vec<Rect> = p_columns.iter().zip(&p_strips).map(|(&column, &x)| strip_shape(&placement, column, "P", x)).collect::<Result<_, _>>()?;
    if p_strips.len() > 1 {
        let join = Rect::new(p_strips[0] - LI_WIDTH / 2, ROW_HIGH - LI_WIDTH / 2, p_strips[p_strips.len() - 1] + LI_WIDTH / 2, ROW_HIGH + LI_WIDTH / 2);
        cell.rect(Layer::Li1, join);
        p_shapes.push(join);
    }

    // the pass pair's gates: a contact west of the pair, fed on met1 from the
    // last stage's output
    let pass_gates: Vec<Rect> = PASS_N.iter().chain(PASS_P).map(|device| placement.gate(device)).collect();
    let pass_west = pass_gates.iter().map(|gate| gate.x0).min().unwrap();
    let pass_east = pass_gates.iter().map(|gate| gate.x1).max().unwrap();
    let pass_device = if PASS_N.len() >= PASS_P.len() { PASS_N[0] } else { PASS_P[0] };
    let pass_x = pass_west - POLY_ENCLOSE_LICON - LICON / 2;
    let (pass_landing, pass_pad) = gate_contact(&mut cell, &placement, pass_device, pass_x, ROW_HIGH, Pad::Across);
    bars(&mut cell, &placement, PASS_N, PASS_P, pass_landing, pass_east);
    let pass_via = pad_mcon(&mut cell, pass_pad, -MCON_STEP);
    cell.rect(Layer::Met1, Rect::new(pass_via - MCON / 2 - MET1_ENCLOSE_MCON, ROW_HIGH, pass_via + MCON / 2 + MET1_ENCLOSE_MCON, TRACK_GATE));
    draw::mcon(&mut cell, previous, TRACK_GATE, true);
    track(&mut cell, TRACK_GATE, previous, pass_via);

    // pb: the pass pair's outputs, joined on the low row to the driver's contact
    let pb_strips: Vec<i64> = net_columns(&placement, "pb")
        .iter()
        .map(|&column| net_strip(&mut cell, &placement, column, "pb", ROW_LOW - LI_WIDTH / 2, ROW_LOW + LI_WIDTH / 2))
        .collect::<Result<_, _>>()?;
    let pb_east = *pb_strips.iter().max().ok_or("the pass pair has no output node")?;
    cell.rect(Layer::Li1, Rect::new(driver_pad.x0, ROW_LOW - LI_WIDTH / 2, pb_east + LI_WIDTH / 2, ROW_LOW + LI_WIDTH / 2));

    // s0 to the pass pair's sources, on the nMOS track
    for &column in s0_columns.iter().filter(|column| !inverter_s0.contains(column)) {
        let cuts = placement.cuts_of(column, Polarity::N, "s0");
        let x = cover(&mut cell, &cuts, i64::MAX, TRACK_S0 + MCON / 2);
        draw::mcon(&mut cell, x, TRACK_S0, true);
        s0_vias.push(x);
    }
    track(&mut cell, TRACK_S0, s0_vias[0], *s0_vias.iter().max().unwrap());

    draw::merge_npc(&mut cell);
    draw::frame(&mut cell, template);
    let mut pins = vec![signal_pin("CLK", Direction::Input, vec![clock_pad])];
    pins.extend(draw::supply_pins(&cell, template));
    pins.push(signal_pin("P", Direction::Output, p_shapes));
    cell.pins = pins;
    Ok(cell)
}
