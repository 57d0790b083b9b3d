//! Wiring shared by the generators: li1 strips over contacts, met1 tracks,
//! poly contacts in the band between the rows, and the row geometry that
//! every cell of the library uses.

use geometry::{Cell, Direction, Layer, Pin, PinLayer, PinUse, Rect};

use crate::cdl::Subckt;
use crate::draw::{self, rules::*};
use crate::rows::{place, Column, Placement, Polarity, Rows};
use crate::template::Template;

/// Contact rows in the band between the nMOS and pMOS rows, on the
/// platform's met1 grid.
pub const ROW_LOW: i64 = 1295;
pub const ROW_HIGH: i64 = 1665;

/// Diffusion edges of the rows, and the widest devices the band leaves room
/// for: a ROW_LOW contact must stay 190 nm from ndiff and a ROW_HIGH contact
/// 235 nm from pdiff.
pub const N_BOTTOM: i64 = 320;
pub const P_TOP: i64 = 3035;
pub const N_WIDEST: i64 = 700;
pub const P_WIDEST: i64 = 1050;

/// Left edge of the first diffusion of a cell.
pub const ROW_MARGIN: i64 = 140;

/// A new cell with the CDL's devices placed in the rows by `columns`, as
/// wide as the placement, once the CDL is found drawable.
pub fn place_cell<'a>(name: &str, template: &Template, subckt: &Subckt, ports: &[&str], columns: &[Column<'a>]) -> Result<(Cell, Placement), String> {
    check_subckt(subckt, ports)?;
    let rows = Rows { n_bottom: N_BOTTOM, p_top: P_TOP, margin: ROW_MARGIN };
    let mut cell = Cell::new(name, 0, template.site.height);
    let placement = place(&mut cell, subckt, rows, columns, template.site.width)?;
    cell.width = placement.width;
    Ok((cell, placement))
}

/// A CDL that a generator can draw: the ports in the kit's order, and no
/// device wider than its row takes.
fn check_subckt(subckt: &Subckt, ports: &[&str]) -> Result<(), String> {
    if subckt.ports != ports {
        return Err(format!("ports {:?} are not {}", subckt.ports, ports.join(" ")));
    }
    for device in &subckt.devices {
        let widest = if device.is_nmos() { N_WIDEST } else { P_WIDEST };
        if device.width > widest {
            return Err(format!("{} is {} nm wide, and this row takes {widest} nm at most", device.name, device.width));
        }
    }
    Ok(())
}

/// A vertical li1 strip centred at x.
pub fn strip(cell: &mut Cell, x: i64, y0: i64, y1: i64) -> Rect {
    let rect = Rect::new(x - LI_WIDTH / 2, y0, x + LI_WIDTH / 2, y1);
    cell.rect(Layer::Li1, rect);
    rect
}

/// A met1 track segment at `y` between two mcon centres; returns the segment.
pub fn track(cell: &mut Cell, y: i64, x0: i64, x1: i64) -> Rect {
    let half = MCON / 2 + MET1_ENCLOSE_MCON;
    let reach = MCON / 2 + MET1_ENCLOSE_MCON_ONE;
    let rect = Rect::new(x0.min(x1) - reach, y - half, x0.max(x1) + reach, y + half);
    cell.rect(Layer::Met1, rect);
    rect
}

/// A vertical met1 piece at x between two mcon or track centres.
pub fn jog(cell: &mut Cell, x: i64, y0: i64, y1: i64) {
    let half = MCON / 2 + MET1_ENCLOSE_MCON;
    cell.rect(Layer::Met1, Rect::new(x - half, y0, x + half, y1));
}

/// li1 over a set of diffusion contacts, stretched to cover `low` and
/// `high` as well; returns the strip's x.
pub fn cover(cell: &mut Cell, cuts: &[Rect], low: i64, high: i64) -> i64 {
    let x0 = cuts.iter().map(|cut| cut.x0).min().unwrap();
    let x1 = cuts.iter().map(|cut| cut.x1).max().unwrap();
    let bottom = cuts.iter().map(|cut| cut.y0).min().unwrap() - LI_ENCLOSE_LICON_ONE;
    let top = cuts.iter().map(|cut| cut.y1).max().unwrap() + LI_ENCLOSE_LICON_ONE;
    cell.rect(Layer::Li1, Rect::new(x0, bottom.min(low), x1, top.max(high)));
    (x0 + x1) / 2
}

/// li1 over the contacts of a node in one row; returns the strip's x.
pub fn node_strip(cell: &mut Cell, placement: &Placement, column: usize, polarity: Polarity, low: i64, high: i64) -> Result<i64, String> {
    let cuts = placement.cuts(column, polarity);
    if cuts.is_empty() {
        return Err(format!("column {column} has no contact in the {polarity:?} row"));
    }
    Ok(cover(cell, &cuts, low, high))
}

/// One strip over a node's nMOS and pMOS contacts, across the band.
pub fn through_strip(cell: &mut Cell, placement: &Placement, column: usize) -> Result<i64, String> {
    let mut cuts = placement.cuts(column, Polarity::N);
    cuts.extend(placement.cuts(column, Polarity::P));
    if cuts.is_empty() {
        return Err(format!("column {column} has no contact"));
    }
    Ok(cover(cell, &cuts, i64::MAX, i64::MIN))
}

/// li1 over the contacts of `net` in one row of a node column, stretched to
/// cover `low` and `high`; returns the strip's x.
pub fn row_strip(cell: &mut Cell, placement: &Placement, column: usize, polarity: Polarity, net: &str, low: i64, high: i64) -> Result<i64, String> {
    let cuts = placement.cuts_of(column, polarity, net);
    if cuts.is_empty() {
        return Err(format!("column {column} has no {net} contact in the {polarity:?} row"));
    }
    Ok(cover(cell, &cuts, low, high))
}

/// li1 over the contacts of `net` in both rows of a node column, stretched
/// to cover `low` and `high`; returns the strip's x.
pub fn net_strip(cell: &mut Cell, placement: &Placement, column: usize, net: &str, low: i64, high: i64) -> Result<i64, String> {
    let mut cuts = placement.cuts_of(column, Polarity::N, net);
    cuts.extend(placement.cuts_of(column, Polarity::P, net));
    if cuts.is_empty() {
        return Err(format!("column {column} has no {net} contact"));
    }
    Ok(cover(cell, &cuts, low, high))
}

/// A pin shape on the strip at `x` over the contacts of `net` in a node
/// column, from the lowest contact to the highest.
pub fn strip_shape(placement: &Placement, column: usize, net: &str, x: i64) -> Result<Rect, String> {
    let mut cuts = placement.cuts_of(column, Polarity::N, net);
    cuts.extend(placement.cuts_of(column, Polarity::P, net));
    let bottom = cuts.iter().map(|cut| cut.y0).min().ok_or(format!("column {column} has no {net} contact"))?;
    let top = cuts.iter().map(|cut| cut.y1).max().ok_or(format!("column {column} has no {net} contact"))?;
    Ok(Rect::new(x - LI_WIDTH / 2, bottom - LI_ENCLOSE_LICON_ONE, x + LI_WIDTH / 2, top + LI_ENCLOSE_LICON_ONE))
}

/// li1 from a node's contacts to the rail of its row.
pub fn to_rail(cell: &mut Cell, placement: &Placement, column: usize, polarity: Polarity, height: i64) -> Result<(), String> {
    match polarity {
        Polarity::N => node_strip(cell, placement, column, polarity, 0, i64::MIN),
        Polarity::P => node_strip(cell, placement, column, polarity, i64::MAX, height),
    }
    .map(|_| ())
}

/// Whether a poly contact's li1 pad reaches past its cut across the cell
/// (left and right) or along it (up and down). A pad along the cut keeps
/// clear of li1 strips close beside it.
#[derive(Clone, Copy)]
pub enum Pad {
    Across,
    Along,
}

/// A poly contact at (x, y) joined by poly to the gate strip of `device`;
/// returns its poly landing and its li1 pad.
pub fn gate_contact(cell: &mut Cell, placement: &Placement, device: &str, x: i64, y: i64, pad: Pad) -> (Rect, Rect) {
    let gate = placement.gate(device);
    let (landing, rect) = poly_contact(cell, x, y, pad);
    cell.rect(Layer::Poly, Rect::new(landing.x0.min(gate.x0), landing.y0, landing.x1.max(gate.x1), landing.y1));
    (landing, rect)
}

/// A poly contact at (x, y) with its landing and li1 pad, for a generator
/// that draws its own poly to it; returns the landing and the pad.
pub fn poly_contact(cell: &mut Cell, x: i64, y: i64, pad: Pad) -> (Rect, Rect) {
    let cut = draw::licon(cell, x, y);
    let landing = cut.grown_xy(POLY_ENCLOSE_LICON, POLY_ENCLOSE_LICON_ONE);
    cell.rect(Layer::Poly, landing);
    cell.rect(Layer::Npc, cut.grown(NPC_ENCLOSE_LICON));
    let rect = match pad {
        Pad::Across => cut.grown_xy(LI_ENCLOSE_LICON_ONE, 0),
        Pad::Along => cut.grown_xy(0, LI_ENCLOSE_LICON_ONE),
    };
    cell.rect(Layer::Li1, rect);
    (landing, rect)
}

/// An mcon `offset` nm to the side of a pad, with li1 joining the two;
/// returns the mcon's x.
pub fn pad_mcon(cell: &mut Cell, pad: Rect, offset: i64) -> i64 {
    let (x, y) = pad.centre();
    let via_x = x + offset;
    draw::mcon(cell, via_x, y, true);
    cell.rect(Layer::Li1, Rect::new(pad.x0.min(via_x - MCON / 2), y - MCON / 2, pad.x1.max(via_x + MCON / 2), y + MCON / 2));
    via_x
}

/// Centre-to-centre distance of a pad's cut and an mcon beside it.
pub const MCON_STEP: i64 = (LICON + MCON) / 2 + 30;

/// Poly joining the nMOS and pMOS halves of a shared gate across the band.
pub fn bridge(cell: &mut Cell, placement: &Placement, n_device: &str, p_device: &str) {
    let n = placement.gate(n_device);
    let p = placement.gate(p_device);
    // each half keeps its own length up to its endcap, so that a longer
    // gate does not come near the other row's diffusion
    cell.rect(Layer::Poly, Rect::new(n.x0, n.y1, n.x1, p.y0 - POLY_ENDCAP));
    cell.rect(Layer::Poly, Rect::new(p.x0, n.y1 + POLY_ENDCAP, p.x1, p.y0));
}

/// Poly from a one-row gate into the band, up to (nMOS) or down to (pMOS) `y`.
pub fn riser(cell: &mut Cell, placement: &Placement, device: &str, polarity: Polarity, y: i64) {
    let gate = placement.gate(device);
    match polarity {
        Polarity::N => cell.rect(Layer::Poly, Rect::new(gate.x0, gate.y1, gate.x1, y)),
        Polarity::P => cell.rect(Layer::Poly, Rect::new(gate.x0, y, gate.x1, gate.y0)),
    }
}

/// A signal pin on li1.
///
/// Every li1 pin must hold a 0.17 um square of li1 with no met1 of the cell
/// (rails and wires of its own net included) within 0.20 um on two opposite
/// sides and 0.17 um on the other two, because detailed_route reaches the pin
/// only through an mcon whose met1 landing is 0.29 by 0.23 um and keeps
/// 0.14 um from other met1. The router also wants a way out of that landing,
/// a 0.14 um met1 wire running 0.49 um straight from the mcon's centre on at
/// least one side with the same space.
/// These rules, held by tests/pin_access.rs, are necessary only, because the
/// router tries only some coordinates on a pin. The pin access block
/// (`make pinaccess`) is the judge.
/// A pin that has no such square left can be given as a met1 wire that
/// carries only its own net (`met1_pin`).
pub fn signal_pin(name: &str, direction: Direction, shapes: Vec<Rect>) -> Pin {
    Pin { name: name.into(), layer: PinLayer::Li1, direction, pin_use: PinUse::Signal, label: shapes[0], shapes }
}

/// A signal pin on met1 wires that carry only its own net.
///
/// The middle of the wires must leave room for M1M2_PR's met1 (0.32 by
/// 0.26 um) 0.14 um from other met1 in two places at least, so that a small
/// move of a neighbouring wire does not take the last one away.
pub fn met1_pin(name: &str, direction: Direction, shapes: Vec<Rect>) -> Pin {
    Pin { name: name.into(), layer: PinLayer::Met1, direction, pin_use: PinUse::Signal, label: shapes[0], shapes }
}

