//! ab_dfxtp_sft_1: a rising-edge flip-flop made of a NAND pulse generator
//! and the signal feed-through latch.
//!
//! The generator's inverters each start after a diffusion break from the
//! previous output to the supply, so that every gate contact sits in the
//! band over a supply contact, whose li1 runs out to the rail, and the
//! output strip before it reaches the contact straight along its lane. The
//! latch follows: the two devices gated by pc hang from one poly bar at the
//! bottom of the band, contacted beside the driver's pc strip, and qi and qb
//! cross to the keeper and the output inverter on met1.

use geometry::{Cell, Direction, Layer, Rect};

use crate::cdl::Subckt;
use crate::draw::{self, rules::*};
use crate::rows::{node, wide, Align, Column, Gate, Node, Placement, Polarity};
use crate::template::Template;
use crate::wire::*;

pub const NAME: &str = "ab_dfxtp_sft_1";

/// met1 track of D over the nMOS row, and of qi over the pMOS row
const TRACK_D: i64 = 555;
const TRACK_QI: i64 = 2035;

fn columns() -> Vec<Column<'static>> {
    use Gate::{Device as G, Empty as NoGate};
    use Node::{Break, Contact as C, Empty, Plain};
    vec![
        // delay chain
        wide(C("VGND"), C("VPWR"), 180, Align::Left),
        Column::Gate { n: G("XMND1"), p: G("XMPD1") },
        node(Break("d1", "VGND"), Break("d1", "VPWR")),
        Column::Gate { n: G("XMND2"), p: G("XMPD2") },
        node(Break("d2", "VGND"), Break("d2", "VPWR")),
        Column::Gate { n: G("XMND3"), p: G("XMPD3") },
        node(Break("clkbd", "VGND"), Break("clkbd", "VPWR")),
        // NAND and pulse driver
        Column::Gate { n: G("XMNB"), p: G("XMPB") },
        wide(Plain, C("pb"), 190, Align::Left),
        Column::Gate { n: G("XMNA"), p: G("XMPA") },
        node(Break("pb", "VGND"), C("VPWR")),
        Column::Gate { n: G("XMNC"), p: G("XMPC") },
        // latch
        node(Break("pc", "D"), Break("pc", "qi")),
        Column::Gate { n: G("XMNX"), p: G("XMP2") },
        wide(Break("qi", "x"), C("VPWR"), 30, Align::Left),
        Column::Gate { n: G("XMN1"), p: G("XMP1") },
        wide(Plain, C("x"), 0, Align::Right),
        Column::Gate { n: G("XMN2"), p: NoGate },
        wide(Plain, Empty, 70, Align::Centre),
        Column::Gate { n: G("XMN3"), p: NoGate },
        wide(C("VGND"), C("VPWR"), 0, Align::Right),
        Column::Gate { n: G("XKN"), p: G("XKP") },
        node(Break("qi", "VGND"), Break("qi", "VPWR")),
        Column::Gate { n: G("XMN4"), p: G("XMP4") },
        node(Break("qb", "VGND"), Break("qb", "VPWR")),
        Column::Gate { n: G("XMN5"), p: G("XMP5") },
        node(C("Q"), C("Q")),
    ]
}

/// x of the contacts of `net` in a node column, in either row.
fn contact_x(placement: &Placement, column: usize, net: &str) -> Result<i64, String> {
    [Polarity::N, Polarity::P]
        .iter()
        .flat_map(|&polarity| placement.cuts_of(column, polarity, net))
        .map(|cut| (cut.x0 + cut.x1) / 2)
        .next()
        .ok_or_else(|| format!("column {column} has no {net} contact"))
}

/// One output of the chain: its strip across the band, and li1 along `lane`
/// to a contact over the supply beside the next gate.
fn stage(cell: &mut Cell, placement: &Placement, column: usize, net: &str, next: (&str, &str), lane: i64) -> Result<Rect, String> {
    let out = net_strip(cell, placement, column, net, i64::MAX, i64::MIN)?;
    let supply = contact_x(placement, column, "VGND")?;
    let (n, p) = next;
    let (_, pad) = gate_contact(cell, placement, n, supply, lane, Pad::Along);
    bridge(cell, placement, n, p);
    cell.rect(Layer::Li1, Rect::new(out - LI_WIDTH / 2, lane - LI_WIDTH / 2, pad.x1, lane + LI_WIDTH / 2));
    Ok(pad)
}

pub fn draw(template: &Template, subckt: &Subckt) -> Result<Cell, String> {
    let height = template.site.height;
    let (mut cell, placement) = place_cell(NAME, template, subckt, &["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"], &columns())?;
    let centre = |column: usize| placement.centre(column);
    let left = |column: usize| placement.columns[column].0;
    let right = |column: usize| placement.columns[column].1;

    // rails
    for column in [0, 2, 4, 6, 10, 20, 22, 24] {
        row_strip(&mut cell, &placement, column, Polarity::N, "VGND", 0, i64::MIN)?;
    }
    for column in [0, 2, 4, 6, 10, 14, 20, 22, 24] {
        row_strip(&mut cell, &placement, column, Polarity::P, "VPWR", i64::MAX, height)?;
    }

    // CLK: the first inverter and the NAND, joined on the low row's track
    // The first contact keeps its npc 270 nm inside the cell's edge, because
    // the platform's cells draw npc up to their own edge.
    bridge(&mut cell, &placement, "XMND1", "XMPD1");
    let first_x = right(0) - LICON / 2 - POLY_ENCLOSE_LICON;
    gate_contact(&mut cell, &placement, "XMND1", first_x, ROW_LOW, Pad::Along);
    draw::mcon(&mut cell, first_x, ROW_LOW, true);
    bridge(&mut cell, &placement, "XMNA", "XMPA");
    let nand_x = left(9) - LICON / 2 - POLY_ENCLOSE_LICON;
    gate_contact(&mut cell, &placement, "XMNA", nand_x, ROW_LOW, Pad::Across);
    draw::mcon(&mut cell, nand_x, ROW_LOW, true);
    let clock_track = track(&mut cell, ROW_LOW, first_x, nand_x);

    // chain: d1, d2 and clkbd, each on the high row to the next gate
    stage(&mut cell, &placement, 2, "d1", ("XMND2", "XMPD2"), ROW_HIGH)?;
    stage(&mut cell, &placement, 4, "d2", ("XMND3", "XMPD3"), ROW_HIGH)?;
    stage(&mut cell, &placement, 6, "clkbd", ("XMNB", "XMPB"), ROW_HIGH)?;

    // pb: the NAND's pMOS drain and nMOS drain, and the driver's gate
    let pb_high = node_strip(&mut cell, &placement, 8, Polarity::P, ROW_HIGH - LI_WIDTH / 2, i64::MIN)?;
    let pb_low = contact_x(&placement, 10, "pb")?;
    row_strip(&mut cell, &placement, 10, Polarity::N, "pb", i64::MAX, ROW_HIGH + LI_WIDTH / 2)?;
    let driver_x = contact_x(&placement, 10, "VGND")?;
    let (_, driver_pad) = gate_contact(&mut cell, &placement, "XMNC", driver_x, ROW_HIGH, Pad::Along);
    bridge(&mut cell, &placement, "XMNC", "XMPC");
    cell.rect(Layer::Li1, Rect::new(pb_high - LI_WIDTH / 2, ROW_HIGH - LI_WIDTH / 2, driver_pad.x1.max(pb_low + LI_WIDTH / 2), ROW_HIGH + LI_WIDTH / 2));

    // pc: the driver's strip, and a bar at the bottom of the band to both pc gates
    let pc_x = contact_x(&placement, 12, "pc")?;
    net_strip(&mut cell, &placement, 12, "pc", i64::MAX, i64::MIN)?;
    let evaluate = placement.gate("XMN1");
    let bar_bottom = ROW_LOW - LICON / 2 - POLY_ENCLOSE_LICON_ONE;
    let bar_top = bar_bottom + POLY_WIDTH;
    let bar_x = (pc_x + contact_x(&placement, 12, "D")?) / 2;
    let (pc_landing, pc_pad) = poly_contact(&mut cell, bar_x, ROW_LOW, Pad::Across);
    cell.rect(Layer::Poly, Rect::new(pc_landing.x0, bar_bottom, evaluate.x1, bar_top));
    cell.rect(Layer::Li1, Rect::new(pc_x - LI_WIDTH / 2, ROW_LOW - LI_WIDTH / 2, pc_pad.x1, ROW_LOW + LI_WIDTH / 2));
    riser(&mut cell, &placement, "XMNX", Polarity::N, bar_top);
    riser(&mut cell, &placement, "XMN1", Polarity::N, bar_top);

    // qi: the pass device's drain and the pull-up's drain, joined on the high row
    let qi_high = contact_x(&placement, 12, "qi")?;
    let qi_low = contact_x(&placement, 14, "qi")?;
    let qi_top = row_strip(&mut cell, &placement, 12, Polarity::P, "qi", ROW_HIGH - LI_WIDTH / 2, i64::MIN)?;
    row_strip(&mut cell, &placement, 14, Polarity::N, "qi", i64::MAX, ROW_HIGH + LI_WIDTH / 2)?;
    cell.rect(Layer::Li1, Rect::new(qi_high - LI_WIDTH / 2, ROW_HIGH - LI_WIDTH / 2, qi_low + LI_WIDTH / 2, ROW_HIGH + LI_WIDTH / 2));
    draw::mcon(&mut cell, qi_top, TRACK_QI, true);

    // x: the evaluate drain, the load's drain and the pull-up's gate, on the high row's track
    let x_low = contact_x(&placement, 14, "x")?;
    row_strip(&mut cell, &placement, 14, Polarity::N, "x", i64::MAX, ROW_HIGH + MCON / 2)?;
    let x_high = node_strip(&mut cell, &placement, 16, Polarity::P, ROW_HIGH - MCON / 2, i64::MIN)?;
    draw::mcon(&mut cell, x_low, ROW_HIGH, true);
    draw::mcon(&mut cell, x_high, ROW_HIGH, true);
    track(&mut cell, ROW_HIGH, x_low, x_high);
    // The pull-up's contact stands left of the x strip, a poly space clear of the load's gate.
    let pull_up_x = placement.gate("XMP1").x0 - POLY_SPACE - LICON / 2 - POLY_ENCLOSE_LICON;
    let (pull_up_landing, pull_up_pad) = gate_contact(&mut cell, &placement, "XMP2", pull_up_x, ROW_HIGH, Pad::Along);
    riser(&mut cell, &placement, "XMP2", Polarity::P, pull_up_landing.y0);
    cell.rect(Layer::Li1, Rect::new(pull_up_pad.x0, pull_up_pad.y0, x_low, pull_up_pad.y1));

    // VGND on the load's gate, straight down to the rail
    let load = placement.gate("XMP1");
    let load_x = centre(15);
    let (load_landing, _) = poly_contact(&mut cell, load_x, ROW_HIGH, Pad::Along);
    cell.rect(Layer::Poly, Rect::new(load_landing.x0, load_landing.y1, load_landing.x1, load.y0));
    strip(&mut cell, load_x, 0, load_landing.y0);

    // D: the pass device's source, on the D track to the data gate
    let d_x = row_strip(&mut cell, &placement, 12, Polarity::N, "D", i64::MAX, TRACK_D + MCON / 2)?;
    draw::mcon(&mut cell, d_x, TRACK_D, true);
    let data_x = centre(17);
    let (data_landing, data_pad) = gate_contact(&mut cell, &placement, "XMN2", data_x, ROW_LOW, Pad::Across);
    riser(&mut cell, &placement, "XMN2", Polarity::N, data_landing.y1);
    let data_strip = strip(&mut cell, data_x, TRACK_D - MCON / 2, ROW_LOW);
    draw::mcon(&mut cell, data_x, TRACK_D, true);
    track(&mut cell, TRACK_D, d_x, data_x);

    // qb: the keeper's and the foot's gates over the supply between them
    let (foot_landing, foot_pad) = gate_contact(&mut cell, &placement, "XKN", contact_x(&placement, 20, "VGND")?, ROW_LOW, Pad::Along);
    bridge(&mut cell, &placement, "XKN", "XKP");
    riser(&mut cell, &placement, "XMN3", Polarity::N, foot_landing.y1);
    cell.rect(Layer::Poly, Rect::new(left(19), foot_landing.y0, foot_landing.x1, foot_landing.y1));
    let foot_via = foot_pad.centre().0;
    draw::mcon(&mut cell, foot_via, ROW_LOW, true);

    // qi on to the keeper's inverter
    stage(&mut cell, &placement, 22, "qi", ("XMN4", "XMP4"), ROW_HIGH)?;
    let qi_keeper = contact_x(&placement, 22, "qi")?;
    draw::mcon(&mut cell, qi_keeper, TRACK_QI, true);
    track(&mut cell, TRACK_QI, qi_top, qi_keeper);

    // qb on to the output inverter, and back on the low row's track
    stage(&mut cell, &placement, 24, "qb", ("XMN5", "XMP5"), ROW_LOW)?;
    let qb_x = contact_x(&placement, 24, "qb")?;
    draw::mcon(&mut cell, qb_x, ROW_LOW, true);
    track(&mut cell, ROW_LOW, foot_via, qb_x);

    // Q
    let q_x = through_strip(&mut cell, &placement, 26)?;
    let q_shape = strip_shape(&placement, 26, "Q", q_x)?;

    draw::merge_npc(&mut cell);
    draw::frame(&mut cell, template);
    let mut pins = vec![
        met1_pin("CLK", Direction::Input, vec![clock_track]),
        signal_pin("D", Direction::Input, vec![data_pad, data_strip]),
    ];
    pins.extend(draw::supply_pins(&cell, template));
    pins.push(signal_pin("Q", Direction::Output, vec![q_shape]));
    cell.pins = pins;
    Ok(cell)
}
