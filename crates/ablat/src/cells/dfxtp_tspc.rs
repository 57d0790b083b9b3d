//! ab_dfxtp_tspc_1: a true single-phase clock flip-flop with keepers and a
//! static output inverter.
//!
//! Each row is read left to right as the first stage, the precharged second
//! stage, the clocked third stage and the output inverter. The nMOS row is
//! broken under the first stage's pMOS stacks, and the pMOS row over the
//! nMOS-only gates of the second and third stages, so that poly from the
//! one-row gates can reach the band between the rows. Gate contacts sit on
//! two rows in the band, and met1 carries the long nets on tracks across the
//! rows and the band.

use geometry::{Cell, Direction, Layer, Rect};

use crate::cdl::Subckt;
use crate::draw::{self, rules::*};
use crate::rows::{node, wide, Align, Column, Gate, Node, Polarity};
use crate::template::Template;
use crate::wire::*;

pub const NAME: &str = "ab_dfxtp_tspc_1";

/// met1 tracks, on the platform's met1 grid
const TRACK_N2: i64 = 555;
const TRACK_N3: i64 = 925;
const TRACK_Q: i64 = 2035;
const TRACK_QN: i64 = 2775;
/// li1 from the precharge device to the keepers, over the empty pMOS row
const PRE_LI: i64 = 2105;
/// The qn contact on the keepers' gate, moved right to clear the pre strip
const QN_SHIFT: i64 = 110;

fn columns() -> Vec<Column<'static>> {
    use Gate::{Device as G, Empty as NoGate};
    use Node::{Contact as C, Empty, Plain};
    vec![
        node(C("n2"), C("VPWR")),
        Column::Gate { n: G("XMN3A"), p: G("XMP1B") },
        wide(C("VGND"), Plain, 220, Align::Left),
        Column::Gate { n: G("XMN1"), p: G("XMP2B") },
        wide(C("dn"), C("dn"), 110, Align::Left),
        Column::Gate { n: NoGate, p: G("XMP2A") },
        node(C("n2"), Plain),
        Column::Gate { n: G("XMN3B"), p: G("XMP1A") },
        wide(C("VGND"), C("VPWR"), 80, Align::Left),
        Column::Gate { n: NoGate, p: G("XMP3") },
        node(C("dn"), C("pre")),
        Column::Gate { n: G("XKN1"), p: NoGate },
        wide(C("n2"), Empty, 70, Align::Centre),
        Column::Gate { n: G("XMN2"), p: NoGate },
        node(C("pre"), C("pre")),
        Column::Gate { n: G("XKN2"), p: G("XKP2") },
        wide(C("n3"), C("VPWR"), 180, Align::Left),
        Column::Gate { n: G("XMN4B"), p: G("XMP4B") },
        node(C("qn"), C("qn")),
        Column::Gate { n: G("XMN4A"), p: G("XMP4A") },
        node(C("n3"), C("VPWR")),
        Column::Gate { n: G("XKN3"), p: G("XKP3") },
        node(C("VGND"), C("qn")),
        Column::Gate { n: G("XMN5A"), p: NoGate },
        node(C("n3"), Empty),
        Column::Gate { n: G("XMN5B"), p: NoGate },
        wide(C("VGND"), C("VPWR"), 110, Align::Centre),
        Column::Gate { n: G("XMN6"), p: G("XMP5") },
        node(C("Q"), C("Q")),
    ]
}

pub fn draw(template: &Template, subckt: &Subckt) -> Result<Cell, String> {
    let height = template.site.height;
    let (mut cell, placement) = place_cell(NAME, template, subckt, &["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"], &columns())?;
    let centre = |column: usize| placement.centre(column);
    let left = |column: usize| placement.columns[column].0;
    let right = |column: usize| placement.columns[column].1;

    // gates across the band
    for (n, p) in [("XMN3A", "XMP1B"), ("XMN3B", "XMP1A"), ("XMN1", "XMP2B"), ("XKN2", "XKP2"), ("XMN4B", "XMP4B"), ("XMN4A", "XMP4A"), ("XKN3", "XKP3"), ("XMN6", "XMP5")] {
        bridge(&mut cell, &placement, n, p);
    }

    // rails
    for (column, polarity) in [(2, Polarity::N), (8, Polarity::N), (22, Polarity::N), (26, Polarity::N)] {
        to_rail(&mut cell, &placement, column, polarity, height)?;
    }
    for column in [0, 8, 16, 20, 26] {
        to_rail(&mut cell, &placement, column, Polarity::P, height)?;
    }

    // CLK: one contact on each group of clocked gates, joined on the low row's track
    // The npc of this contact must stay 270 nm inside the cell's edge, because
    // the platform's cells draw npc up to their own edge.
    let clock_x = centre(1) - 30;
    let (clock_landing, clock_pad) = gate_contact(&mut cell, &placement, "XMN3A", clock_x, ROW_LOW, Pad::Across);
    let clock_via = pad_mcon(&mut cell, clock_pad, MCON_STEP);

    let (stack_landing, stack_pad) = gate_contact(&mut cell, &placement, "XMP1A", centre(8), ROW_LOW, Pad::Across);
    riser(&mut cell, &placement, "XMP3", Polarity::P, stack_landing.y0);
    cell.rect(Layer::Poly, Rect::new(left(7), stack_landing.y0, right(9), stack_landing.y1));
    pad_mcon(&mut cell, stack_pad, -MCON_STEP);

    let (foot_landing, foot_pad) = gate_contact(&mut cell, &placement, "XMN5A", centre(24), ROW_LOW, Pad::Across);
    riser(&mut cell, &placement, "XMN5A", Polarity::N, foot_landing.y1);
    riser(&mut cell, &placement, "XMN5B", Polarity::N, foot_landing.y1);
    cell.rect(Layer::Poly, Rect::new(left(23), foot_landing.y0, right(25), foot_landing.y1));
    let foot_via = pad_mcon(&mut cell, foot_pad, MCON_STEP);
    let clock_track = track(&mut cell, ROW_LOW, clock_via, foot_via);

    // D: a contact clear of the CLK gate, and poly over to the second pMOS
    let data_x = clock_landing.x1.max(right(1)) + POLY_SPACE + POLY_ENCLOSE_LICON + LICON / 2;
    let (data_landing, data) = gate_contact(&mut cell, &placement, "XMN1", data_x, ROW_HIGH, Pad::Across);
    cell.rect(Layer::Poly, Rect::new(data_landing.x0, data_landing.y0, right(5), data_landing.y1));
    riser(&mut cell, &placement, "XMP2A", Polarity::P, data_landing.y0);

    // dn: the first stage's output, on the high row's track
    let dn_left = through_strip(&mut cell, &placement, 4)?;
    draw::mcon(&mut cell, dn_left, ROW_HIGH, true);
    let dn_keeper = node_strip(&mut cell, &placement, 10, Polarity::N, i64::MAX, ROW_HIGH + MCON / 2)?;
    draw::mcon(&mut cell, dn_keeper, ROW_HIGH, true);
    let (dn_landing, dn_gate) = gate_contact(&mut cell, &placement, "XMN2", centre(13) - 115, ROW_HIGH, Pad::Along);
    riser(&mut cell, &placement, "XMN2", Polarity::N, dn_landing.y1);
    let dn_gate_via = pad_mcon(&mut cell, dn_gate, -MCON_STEP);
    track(&mut cell, ROW_HIGH, dn_left, dn_gate_via);

    // n2 and n3: the stacks' inner nodes, on the nMOS tracks
    let n2_left = node_strip(&mut cell, &placement, 0, Polarity::N, i64::MAX, TRACK_N2 + MCON / 2)?;
    draw::mcon(&mut cell, n2_left, TRACK_N2, true);
    let n2_mid = node_strip(&mut cell, &placement, 6, Polarity::N, i64::MAX, TRACK_N2 + MCON / 2)?;
    draw::mcon(&mut cell, n2_mid, TRACK_N2, true);
    let n2_right = node_strip(&mut cell, &placement, 12, Polarity::N, i64::MAX, TRACK_N2 + MCON / 2)?;
    draw::mcon(&mut cell, n2_right, TRACK_N2, true);
    track(&mut cell, TRACK_N2, n2_left, n2_right);
    let mut n3 = Vec::new();
    for column in [16, 20, 24] {
        let x = node_strip(&mut cell, &placement, column, Polarity::N, i64::MAX, TRACK_N3 + MCON / 2)?;
        draw::mcon(&mut cell, x, TRACK_N3, true);
        n3.push(x);
    }
    track(&mut cell, TRACK_N3, n3[0], n3[2]);

    // pre: li1 over the empty pMOS row from the precharge device to the
    // keepers, and a contact on both third-stage gates
    let pre_left = node_strip(&mut cell, &placement, 10, Polarity::P, PRE_LI - LI_WIDTH / 2, i64::MIN)?;
    let pre_mid = through_strip(&mut cell, &placement, 14)?;
    let (keeper_landing, _) = gate_contact(&mut cell, &placement, "XKN1", centre(11), PRE_LI, Pad::Across);
    riser(&mut cell, &placement, "XKN1", Polarity::N, keeper_landing.y1);
    cell.rect(Layer::Li1, Rect::new(pre_left - LI_WIDTH / 2, PRE_LI - LI_WIDTH / 2, pre_mid + LI_WIDTH / 2, PRE_LI + LI_WIDTH / 2));

    let (qn_landing, qn_keeper) = gate_contact(&mut cell, &placement, "XKN2", centre(15) + QN_SHIFT, ROW_HIGH, Pad::Across);
    // clear of the qn landing in poly, and diagonally of the qn mcon's li1
    // above and the n3 strip below
    let n3_cut = placement.cuts(16, Polarity::N).iter().map(|cut| cut.x1).max().ok_or("column 16 has no n3 contact")?;
    let diagonal = 125;
    let pre_x = (qn_landing.x1.max(right(15)) + POLY_SPACE + POLY_ENCLOSE_LICON + LICON / 2 + 20).max(n3_cut + diagonal + LICON / 2);
    let (pre_landing, pre_pad) = gate_contact(&mut cell, &placement, "XMN4B", pre_x, ROW_LOW, Pad::Along);
    cell.rect(Layer::Poly, Rect::new(pre_landing.x0, pre_landing.y0, right(19), pre_landing.y1));
    cell.rect(Layer::Li1, Rect::new(pre_mid - LI_WIDTH / 2, ROW_LOW - LI_WIDTH / 2, pre_pad.x1, ROW_LOW + LI_WIDTH / 2));

    // qn: the third stage's output, on the high row's track and over the pMOS row
    let qn_keeper_via = pad_mcon(&mut cell, qn_keeper, MCON_STEP);
    let qn_mid = through_strip(&mut cell, &placement, 18)?;
    draw::mcon(&mut cell, qn_mid, ROW_HIGH, true);
    draw::mcon(&mut cell, qn_mid, TRACK_QN, true);
    let qn_right = node_strip(&mut cell, &placement, 22, Polarity::P, TRACK_QN - MCON / 2, i64::MIN)?;
    draw::mcon(&mut cell, qn_right, TRACK_QN, true);
    track(&mut cell, TRACK_QN, qn_mid, qn_right);
    let (_, output_gate) = gate_contact(&mut cell, &placement, "XMN6", centre(27) - 120, ROW_HIGH, Pad::Along);
    let output_gate_via = pad_mcon(&mut cell, output_gate, -MCON_STEP);
    track(&mut cell, ROW_HIGH, qn_keeper_via, output_gate_via);

    // Q: the output strip, and the keeper gate up to the Q track
    let q_x = through_strip(&mut cell, &placement, 28)?;
    draw::mcon(&mut cell, q_x, TRACK_Q, true);
    let (_, q_gate) = gate_contact(&mut cell, &placement, "XKN3", centre(21), ROW_HIGH, Pad::Across);
    strip(&mut cell, centre(21), q_gate.y0, TRACK_Q + MCON / 2);
    draw::mcon(&mut cell, centre(21), TRACK_Q, true);
    track(&mut cell, TRACK_Q, centre(21), q_x);
    let q_shape = strip_shape(&placement, 28, "Q", q_x)?;

    draw::merge_npc(&mut cell);
    draw::frame(&mut cell, template);
    let mut pins = vec![
        met1_pin("CLK", Direction::Input, vec![clock_track]),
        signal_pin("D", Direction::Input, vec![data]),
    ];
    pins.extend(draw::supply_pins(&cell, template));
    pins.push(signal_pin("Q", Direction::Output, vec![q_shape]));
    cell.pins = pins;
    Ok(cell)
}
