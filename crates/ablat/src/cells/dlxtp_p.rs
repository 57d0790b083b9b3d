//! ab_dlxtp_p_1: a pulsed latch, transparent while GATE is high, with a
//! keeper on its storage node and a static output inverter.
//!
//! The keeper sits at the left end, with its two cross-coupled gates
//! contacted on the two rows of the band. The pass device and the evaluate
//! stack share one nMOS strip, broken between D and x, and both GATE devices
//! hang from one poly bar below the low row, so that the pMOS over them can
//! come down to contacts on the high row. The load's gate is tied to VGND by
//! li1 that runs straight down over the evaluate device.

use geometry::{Cell, Direction, Layer, Rect};

use crate::cdl::Subckt;
use crate::draw::{self, rules::*};
use crate::rows::{node, wide, Align, Column, Gate, Node, Polarity};
use crate::template::Template;
use crate::wire::*;

pub const NAME: &str = "ab_dlxtp_p_1";

/// met1 tracks, on the platform's met1 grid
const TRACK_D: i64 = 555;
const TRACK_X: i64 = 925;
const TRACK_QB: i64 = 2035;
/// Half the width of a poly contact's landing
const LANDING_HALF: i64 = LICON / 2 + POLY_ENCLOSE_LICON;
/// An li1 strip's centre to the cut of a pad beside it, an li1 space apart
const LI_PITCH: i64 = LI_WIDTH / 2 + LI_SPACE + LICON / 2;

fn columns() -> Vec<Column<'static>> {
    use Gate::{Device as G, Empty as NoGate};
    use Node::{Break, Contact as C, Plain};
    vec![
        node(C("qb"), C("qb")),
        Column::Gate { n: G("XMN3"), p: G("XMP3") },
        // room for the qi contact beside the qb strip
        wide(C("VGND"), C("VPWR"), 100, Align::Centre),
        Column::Gate { n: G("XKN"), p: G("XKP") },
        node(C("qi"), C("qi")),
        Column::Gate { n: G("XMNX"), p: G("XMP2") },
        node(Break("D", "x"), C("VPWR")),
        Column::Gate { n: G("XMN1"), p: G("XMP1") },
        node(Plain, C("x")),
        Column::Gate { n: G("XMN2"), p: NoGate },
        // the pMOS strip starts again a diffusion space past x
        wide(C("VGND"), C("VPWR"), 100, Align::Right),
        Column::Gate { n: G("XMN4"), p: G("XMP4") },
        node(C("Q"), C("Q")),
    ]
}

pub fn draw(template: &Template, subckt: &Subckt) -> Result<Cell, String> {
    let height = template.site.height;
    let (mut cell, placement) = place_cell(NAME, template, subckt, &["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"], &columns())?;
    let centre = |column: usize| placement.centre(column);

    // gates across the band
    for (n, p) in [("XMN3", "XMP3"), ("XKN", "XKP"), ("XMN4", "XMP4")] {
        bridge(&mut cell, &placement, n, p);
    }

    // rails
    for column in [2, 10] {
        to_rail(&mut cell, &placement, column, Polarity::N, height)?;
    }
    for column in [2, 6, 10] {
        to_rail(&mut cell, &placement, column, Polarity::P, height)?;
    }

    // qi: the keeper's output, and the inverter's gate on the high row
    let qb_x = through_strip(&mut cell, &placement, 0)?;
    let qi_x = through_strip(&mut cell, &placement, 4)?;
    let (_, qi_pad) = gate_contact(&mut cell, &placement, "XMN3", qb_x + LI_PITCH, ROW_HIGH, Pad::Along);
    cell.rect(Layer::Li1, Rect::new(qi_pad.x0, ROW_HIGH - LI_WIDTH / 2, qi_x, ROW_HIGH + LI_WIDTH / 2));

    // qb: the keeper's gate on the low row, up to the qb track
    let keeper_x = centre(3).min(qi_x - LI_WIDTH / 2 - LI_SPACE - LI_ENCLOSE_LICON_ONE - LICON / 2);
    let (_, keeper_pad) = gate_contact(&mut cell, &placement, "XKN", keeper_x, ROW_LOW, Pad::Across);
    let keeper_via = pad_mcon(&mut cell, keeper_pad, -MCON_STEP);
    jog(&mut cell, keeper_via, ROW_LOW, TRACK_QB);
    draw::mcon(&mut cell, qb_x, TRACK_QB, true);

    // GATE bar
    // The bar keeps to the bottom of a low-row landing, so that the pMOS over
    // both GATE devices can come down to the high row a poly space above it.
    let pass = placement.gate("XMNX");
    let evaluate = placement.gate("XMN1");
    let bar_bottom = ROW_LOW - LICON / 2 - POLY_ENCLOSE_LICON_ONE;
    let bar_top = bar_bottom + POLY_WIDTH;
    cell.rect(Layer::Poly, Rect::new(pass.x0, bar_bottom, evaluate.x1, bar_top));
    riser(&mut cell, &placement, "XMNX", Polarity::N, bar_top);
    riser(&mut cell, &placement, "XMN1", Polarity::N, bar_top);

    // x on the pull-up's gate, clear of the qi strip
    let (pull_up_landing, pull_up_pad) = gate_contact(&mut cell, &placement, "XMP2", qi_x + LI_PITCH, ROW_HIGH, Pad::Along);
    riser(&mut cell, &placement, "XMP2", Polarity::P, pull_up_landing.y0);
    let pull_up_via = pad_mcon(&mut cell, pull_up_pad, MCON_STEP);

    // VGND on the load's gate
    // The riser is only as wide as the landing, which leaves room beside it
    // for the GATE and D contacts when the load is long.
    let load = placement.gate("XMP1");
    let load_x = centre(7);
    let (load_landing, _) = poly_contact(&mut cell, load_x, ROW_HIGH, Pad::Along);
    cell.rect(Layer::Poly, Rect::new(load_landing.x0, load_landing.y1, load_landing.x1, load.y0));
    strip(&mut cell, load_x, 0, load_landing.y0);

    // GATE contact
    let gate_x = pull_up_landing.x1 + POLY_SPACE + LANDING_HALF;
    if gate_x + LANDING_HALF + POLY_SPACE > load_landing.x0 {
        return Err("no room for the GATE contact between XMP2 and XMP1".into());
    }
    let (_, gate_pad) = poly_contact(&mut cell, gate_x, ROW_LOW, Pad::Across);

    // D: the pass device's source, on the D track to the foot's gate
    let d_low = row_strip(&mut cell, &placement, 6, Polarity::N, "D", i64::MAX, i64::MIN)?;
    draw::mcon(&mut cell, d_low, TRACK_D, true);
    let d_x = load_landing.x1.max(evaluate.x1) + POLY_SPACE + LANDING_HALF;
    let (d_landing, d_pad) = gate_contact(&mut cell, &placement, "XMN2", d_x, ROW_LOW, Pad::Across);
    riser(&mut cell, &placement, "XMN2", Polarity::N, d_landing.y1);
    let d_strip = strip(&mut cell, d_x, TRACK_D - MCON / 2, ROW_LOW);
    draw::mcon(&mut cell, d_x, TRACK_D, true);
    track(&mut cell, TRACK_D, d_low, d_x);

    // x: the evaluate drain and the load, on the high row's track
    // The jog up to the high row stands halfway between the GATE and D pads, on the 5 nm grid,
    // so that each pad keeps room for the router's mcon and met1 landing.
    let x_low = row_strip(&mut cell, &placement, 6, Polarity::N, "x", i64::MAX, TRACK_X + MCON / 2)?;
    draw::mcon(&mut cell, x_low, TRACK_X, true);
    let x_jog = (gate_x + d_x) / 10 * 5;
    track(&mut cell, TRACK_X, x_low, x_jog);
    jog(&mut cell, x_jog, TRACK_X, ROW_HIGH);
    let x_high = node_strip(&mut cell, &placement, 8, Polarity::P, ROW_HIGH - MCON / 2, i64::MIN)?;
    draw::mcon(&mut cell, x_high, ROW_HIGH, true);
    track(&mut cell, ROW_HIGH, pull_up_via, x_high);

    // qb: the output inverter's gate, up to the qb track
    let q_x = through_strip(&mut cell, &placement, 12)?;
    let output_x = q_x - LI_PITCH;
    let foot = placement.gate("XMN2");
    if output_x - LANDING_HALF < d_landing.x1.max(foot.x1) + POLY_SPACE {
        return Err("no room for the qb contact between XMN2 and the Q strip".into());
    }
    let (_, output_pad) = gate_contact(&mut cell, &placement, "XMN4", output_x, ROW_HIGH, Pad::Along);
    // The mcon's met1 is narrow across the cell to keep clear of the x track's end.
    let output_via = output_x - MCON_STEP;
    draw::mcon(&mut cell, output_via, ROW_HIGH, false);
    cell.rect(Layer::Li1, Rect::new(output_via - MCON / 2, ROW_HIGH - MCON / 2, output_pad.x1, ROW_HIGH + MCON / 2));
    jog(&mut cell, output_via, ROW_HIGH, TRACK_QB);
    track(&mut cell, TRACK_QB, qb_x, output_via);

    // pins
    let q_shape = strip_shape(&placement, 12, "Q", q_x)?;

    draw::merge_npc(&mut cell);
    draw::frame(&mut cell, template);
    let mut pins = vec![
        signal_pin("D", Direction::Input, vec![d_pad, d_strip]),
        signal_pin("GATE", Direction::Input, vec![gate_pad]),
    ];
    pins.extend(draw::supply_pins(&cell, template));
    pins.push(signal_pin("Q", Direction::Output, vec![q_shape]));
    cell.pins = pins;
    Ok(cell)
}
