//! ab_dfxtp_tspc_1: a true single-phase clock flip-flop with keepers and a
//! static output inverter.
//!
//! Both rows are one diffusion strip each, read left to right as the input
//! stage, the precharged second stage and the output stage. Shared gates run
//! through the band between the rows, where their poly contacts sit on two
//! contact rows. met1 carries the long nets on tracks over the rows and the
//! band; the wide keeper gates leave room for li1 to climb between them.

use geometry::{Cell, Direction, Layer, Pin, PinLayer, PinUse, Rect};

use crate::cdl::Subckt;
use crate::draw::{self, rules::*};
use crate::rows::{node, place, wide, Align, Column, Gate, Node, Placement, Polarity, Rows};
use crate::template::Template;

pub const NAME: &str = "ab_dfxtp_tspc_1";

/// Centre lines of the contact rows in the band and of the met1 tracks.
const ROW_LOW: i64 = 1295;
const ROW_HIGH: i64 = 1665;
const TRACK_N: i64 = 925;
const TRACK_P: i64 = 2035;
const TRACK_P2: i64 = 2405;

fn columns() -> Vec<Column> {
    use Gate::{Device as G, Span};
    use Node::{Break, Contact as C, One, Plain};
    vec![
        node(One("n2"), One("dn")),
        Column::Gate { n: G("XMN3"), p: G("XMP2") },
        node(C("VGND"), Plain),
        Column::Gate { n: G("XMN1"), p: G("XMP1") },
        wide(One("dn"), C("VPWR"), 320, Align::Right),
        Column::Gate { n: G("XKN1"), p: Span },
        node(One("n2"), Plain),
        Column::Gate { n: G("XMN2"), p: Span },
        wide(One("pre"), C("VPWR"), 250, Align::Right),
        Column::Gate { n: G("XKN2"), p: G("XKP2") },
        wide(One("n3"), One("pre"), 200, Align::Left),
        Column::Gate { n: G("XMN5"), p: G("XMP3") },
        node(C("VGND"), C("VPWR")),
        Column::Gate { n: G("XKN3"), p: G("XKP3") },
        node(One("qn"), One("qn")),
        Column::Gate { n: G("XMN4"), p: G("XMP4") },
        wide(Break("n3", "VGND"), C("VPWR"), 250, Align::Right),
        Column::Gate { n: G("XMN6"), p: G("XMP5") },
        node(C("Q"), C("Q")),
    ]
}

/// A vertical li1 strip over a contact column.
fn strip(cell: &mut Cell, x: i64, y0: i64, y1: i64) -> Rect {
    let rect = Rect::new(x - LI_WIDTH / 2, y0, x + LI_WIDTH / 2, y1);
    cell.rect(Layer::Li1, rect);
    rect
}

/// A met1 track segment at `y` between two mcon centres.
fn track(cell: &mut Cell, y: i64, x0: i64, x1: i64) {
    let half = MCON / 2 + MET1_ENCLOSE_MCON;
    let reach = MCON / 2 + MET1_ENCLOSE_MCON_ONE;
    cell.rect(Layer::Met1, Rect::new(x0.min(x1) - reach, y - half, x0.max(x1) + reach, y + half));
}

/// The single cut of a node, and its centre line.
fn cut(placement: &Placement, column: usize, polarity: Polarity, net: &str) -> Result<Rect, String> {
    placement
        .cuts_of(column, polarity, net)
        .into_iter()
        .next()
        .ok_or_else(|| format!("column {column} has no {net} contact"))
}

/// li1 from a node's contacts to the rail of its row.
fn to_rail(cell: &mut Cell, placement: &Placement, column: usize, polarity: Polarity, height: i64) {
    let cuts = placement.cuts(column, polarity);
    let x = cuts[0].centre().0;
    match polarity {
        Polarity::N => {
            let top = cuts.iter().map(|cut| cut.y1).max().unwrap() + LI_ENCLOSE_LICON_ONE;
            strip(cell, x, 0, top);
        }
        Polarity::P => {
            let bottom = cuts.iter().map(|cut| cut.y0).min().unwrap() - LI_ENCLOSE_LICON_ONE;
            strip(cell, x, bottom, height);
        }
    }
}

/// li1 from a node's single cut to an mcon on a track; returns the mcon's x.
fn to_track(cell: &mut Cell, placement: &Placement, column: usize, polarity: Polarity, net: &str, y: i64) -> Result<i64, String> {
    let cut = cut(placement, column, polarity, net)?;
    let x = cut.centre().0;
    let low = (cut.y0 - LI_ENCLOSE_LICON_ONE).min(y - MCON / 2);
    let high = (cut.y1 + LI_ENCLOSE_LICON_ONE).max(y + MCON / 2);
    strip(cell, x, low, high);
    draw::mcon(cell, x, y, true);
    Ok(x)
}

/// A poly contact at (x, y) joined by poly to the gate strip of `device`;
/// returns its li1 pad, which reaches 80 nm past the cut to either side.
fn gate_contact(cell: &mut Cell, placement: &Placement, device: &str, x: i64, y: i64) -> Rect {
    let gate = placement.gate(device);
    let (landing, pad) = draw::poly_contact(cell, x, y);
    cell.rect(Layer::Poly, Rect::new(landing.x0.min(gate.x0), landing.y0, landing.x1.max(gate.x1), landing.y1));
    pad
}

/// An mcon in line with a poly contact's pad, `offset` nm from its centre,
/// with li1 joining the two; returns the mcon's x.
fn pad_mcon(cell: &mut Cell, pad: Rect, offset: i64) -> i64 {
    let (x, y) = pad.centre();
    let via_x = x + offset;
    draw::mcon(cell, via_x, y, true);
    cell.rect(Layer::Li1, pad.hull(&Rect::centred(via_x, y, MCON, MCON)));
    via_x
}

/// Poly joining the nMOS and pMOS halves of a shared gate across the band.
fn bridge(cell: &mut Cell, placement: &Placement, n_device: &str, p_device: &str) {
    let n = placement.gate(n_device);
    let p = placement.gate(p_device);
    // each half keeps its own length up to its endcap, so that a longer
    // gate does not come near the other row's diffusion
    cell.rect(Layer::Poly, Rect::new(n.x0, n.y1, n.x1, p.y0 - POLY_ENDCAP));
    cell.rect(Layer::Poly, Rect::new(p.x0, n.y1 + POLY_ENDCAP, p.x1, p.y0));
}

/// Poly from an nMOS-only gate up to a contact at height `y`.
fn riser(cell: &mut Cell, placement: &Placement, device: &str, y: i64) {
    let gate = placement.gate(device);
    cell.rect(Layer::Poly, Rect::new(gate.x0, gate.y1, gate.x1, y));
}

fn signal_pin(name: &str, direction: Direction, shapes: Vec<Rect>) -> Pin {
    Pin { name: name.into(), layer: PinLayer::Li1, direction, pin_use: PinUse::Signal, label: shapes[0], shapes }
}

pub fn draw(template: &Template, subckt: &Subckt) -> Result<Cell, String> {
    if subckt.ports != ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"] {
        return Err(format!("ports {:?} are not CLK D VGND VNB VPB VPWR Q", subckt.ports));
    }
    let height = template.site.height;
    let rows = Rows { n_bottom: 350, p_top: 2985, margin: 140 };
    let mut cell = Cell::new(NAME, 0, height);
    let placement = place(&mut cell, subckt, rows, &columns(), template.site.width)?;
    cell.width = placement.width;
    let centre = |column: usize| placement.centre(column);

    // gates across the band
    for (n, p) in [("XMN3", "XMP2"), ("XMN1", "XMP1"), ("XKN2", "XKP2"), ("XMN5", "XMP3"), ("XKN3", "XKP3"), ("XMN4", "XMP4"), ("XMN6", "XMP5")] {
        bridge(&mut cell, &placement, n, p);
    }

    // rails
    for (column, polarity) in [(2, Polarity::N), (12, Polarity::N), (4, Polarity::P), (8, Polarity::P), (12, Polarity::P), (16, Polarity::P)] {
        to_rail(&mut cell, &placement, column, polarity, height);
    }
    let ground = cut(&placement, 16, Polarity::N, "VGND")?;
    strip(&mut cell, ground.centre().0, 0, ground.y1 + LI_ENCLOSE_LICON_ONE);

    // CLK: both contacts on the low row, joined on its met1 track
    let clock_left = gate_contact(&mut cell, &placement, "XMN3", centre(1), ROW_LOW);
    let clock_left_via = pad_mcon(&mut cell, clock_left, -(LICON + MCON) / 2 - 30);
    let clock_right = gate_contact(&mut cell, &placement, "XMN5", centre(11), ROW_LOW);
    let clock_right_via = pad_mcon(&mut cell, clock_right, -(LICON + MCON) / 2 - 30);
    track(&mut cell, ROW_LOW, clock_left_via, clock_right_via);
    let clock_pin = clock_left.hull(&Rect::centred(clock_left_via, ROW_LOW, MCON, MCON));

    // D: a contact on the high row, moved off the gate towards the wide node
    let data = gate_contact(&mut cell, &placement, "XMN1", centre(3) + 150, ROW_HIGH);

    // dn: the first stage's output, on the pMOS track
    let dn_p = to_track(&mut cell, &placement, 0, Polarity::P, "dn", TRACK_P)?;
    let dn_n = to_track(&mut cell, &placement, 4, Polarity::N, "dn", TRACK_P)?;
    riser(&mut cell, &placement, "XMN2", TRACK_P + LICON / 2 + POLY_ENCLOSE_LICON_ONE);
    let dn_gate = gate_contact(&mut cell, &placement, "XMN2", centre(7), TRACK_P);
    let dn_gate_via = pad_mcon(&mut cell, dn_gate, -(LICON + MCON) / 2 - 30);
    track(&mut cell, TRACK_P, dn_p, dn_gate_via.max(dn_n));

    // n2 and n3: the stacks' inner nodes, on the nMOS track
    let n2_left = to_track(&mut cell, &placement, 0, Polarity::N, "n2", TRACK_N)?;
    let n2_right = to_track(&mut cell, &placement, 6, Polarity::N, "n2", TRACK_N)?;
    track(&mut cell, TRACK_N, n2_left, n2_right);
    let n3_left = to_track(&mut cell, &placement, 10, Polarity::N, "n3", TRACK_N)?;
    let n3_right = to_track(&mut cell, &placement, 16, Polarity::N, "n3", TRACK_N)?;
    track(&mut cell, TRACK_N, n3_left, n3_right);

    // pre: the precharged node, on the upper pMOS track
    riser(&mut cell, &placement, "XKN1", ROW_HIGH + LICON / 2 + POLY_ENCLOSE_LICON_ONE);
    let keeper_gate = gate_contact(&mut cell, &placement, "XKN1", centre(5), ROW_HIGH);
    strip(&mut cell, centre(5), keeper_gate.y0, TRACK_P2 + MCON / 2);
    draw::mcon(&mut cell, centre(5), TRACK_P2, true);
    let pre_n = to_track(&mut cell, &placement, 8, Polarity::N, "pre", TRACK_P2)?;
    let pre_p = to_track(&mut cell, &placement, 10, Polarity::P, "pre", TRACK_P2)?;
    let stage_gate = gate_contact(&mut cell, &placement, "XMN4", placement.columns[16].0 + 115, ROW_LOW);
    let stage_x = stage_gate.centre().0;
    strip(&mut cell, stage_x, stage_gate.y0, TRACK_P2 + MCON / 2);
    draw::mcon(&mut cell, stage_x, TRACK_P2, true);
    track(&mut cell, TRACK_P2, centre(5), stage_x);
    let _ = (pre_n, pre_p);

    // qn: the third stage's output, on the high row's track
    let keeper_qn = gate_contact(&mut cell, &placement, "XKN2", centre(9) + 60, ROW_HIGH);
    let keeper_qn_via = pad_mcon(&mut cell, keeper_qn, (LICON + MCON) / 2 + 30);
    let qn_n = cut(&placement, 14, Polarity::N, "qn")?;
    let qn_p = cut(&placement, 14, Polarity::P, "qn")?;
    let qn_x = qn_n.centre().0;
    strip(&mut cell, qn_x, qn_n.y0 - LI_ENCLOSE_LICON_ONE, qn_p.y1 + LI_ENCLOSE_LICON_ONE);
    draw::mcon(&mut cell, qn_x, ROW_HIGH, true);
    let output_gate = gate_contact(&mut cell, &placement, "XMN6", placement.columns[17].0 - 175, ROW_HIGH);
    let output_gate_via = pad_mcon(&mut cell, output_gate, -(LICON + MCON) / 2 - 30);
    track(&mut cell, ROW_HIGH, keeper_qn_via, output_gate_via);

    // Q: the output strip, and the keeper gate on the low row's track
    let q_n = placement.cuts(18, Polarity::N);
    let q_p = placement.cuts(18, Polarity::P);
    let q_x = q_n[0].centre().0;
    let output = strip(&mut cell, q_x, q_n[0].y0 - LI_ENCLOSE_LICON_ONE, q_p.last().unwrap().y1 + LI_ENCLOSE_LICON_ONE);
    draw::mcon(&mut cell, q_x, ROW_LOW, true);
    let keeper_q = gate_contact(&mut cell, &placement, "XKN3", centre(13), ROW_LOW);
    let keeper_q_via = pad_mcon(&mut cell, keeper_q, (LICON + MCON) / 2 + 30);
    track(&mut cell, ROW_LOW, keeper_q_via, q_x);

    draw::merge_npc(&mut cell);
    draw::frame(&mut cell, template);
    let mut pins = vec![
        signal_pin("CLK", Direction::Input, vec![clock_pin]),
        signal_pin("D", Direction::Input, vec![data]),
    ];
    pins.extend(draw::supply_pins(&cell, template));
    pins.push(signal_pin("Q", Direction::Output, vec![output]));
    cell.pins = pins;
    Ok(cell)
}
