//! Drawing primitives for row cells: the template's frame (rails, wells,
//! implants, outline, supply pins) and contacts sized by the kit's rules.

use geometry::{Cell, Direction, Layer, Pin, PinLayer, PinUse, Rect};

use crate::template::Template;

/// SKY130 layout rules the generators draw to, in nm.
pub mod rules {
    pub const DIFF_SPACE: i64 = 270;
    pub const POLY_WIDTH: i64 = 150;
    pub const POLY_SPACE: i64 = 210;
    pub const POLY_ENDCAP: i64 = 130;
    pub const DIFF_EXTENSION: i64 = 250;
    pub const POLY_DIFF_SPACE: i64 = 75;
    pub const LICON: i64 = 170;
    pub const LICON_SPACE: i64 = 170;
    /// Diffusion contact to gate; the kit allows 50 in standard cells and 55 elsewhere.
    pub const LICON_GATE: i64 = 60;
    pub const DIFF_ENCLOSE_LICON: i64 = 40;
    pub const DIFF_ENCLOSE_LICON_ONE: i64 = 60;
    pub const POLY_ENCLOSE_LICON: i64 = 50;
    pub const POLY_ENCLOSE_LICON_ONE: i64 = 80;
    pub const POLY_CONTACT_TO_DIFF: i64 = 190;
    pub const POLY_CONTACT_TO_PDIFF: i64 = 235;
    pub const NPC_ENCLOSE_LICON: i64 = 100;
    pub const LI_WIDTH: i64 = 170;
    pub const LI_SPACE: i64 = 170;
    pub const LI_ENCLOSE_LICON_ONE: i64 = 80;
    pub const MCON: i64 = 170;
    pub const MCON_SPACE: i64 = 190;
    pub const MET1_WIDTH: i64 = 140;
    pub const MET1_SPACE: i64 = 140;
    pub const MET1_ENCLOSE_MCON: i64 = 30;
    pub const MET1_ENCLOSE_MCON_ONE: i64 = 60;
    pub const NWELL_ENCLOSE_PDIFF: i64 = 180;
    pub const NDIFF_TO_NWELL: i64 = 340;
    pub const IMPLANT_ENCLOSE_DIFF: i64 = 125;
}

use rules::*;

/// The parts of every row cell that come from the template alone.
pub fn frame(cell: &mut Cell, template: &Template) {
    let width = cell.width;
    let rails = &template.rails;
    let wells = &template.wells;

    // supply rails, li1 under met1, stitched by mcon on the li1 track grid
    let vgnd = Rect::new(0, rails.met1_vgnd[0], width, rails.met1_vgnd[1]);
    let vpwr = Rect::new(0, rails.met1_vpwr[0], width, rails.met1_vpwr[1]);
    cell.rect(Layer::Met1, vgnd);
    cell.rect(Layer::Met1, vpwr);
    cell.rect(Layer::Li1, Rect::new(0, rails.li1_vgnd[0], width, rails.li1_vgnd[1]));
    cell.rect(Layer::Li1, Rect::new(0, rails.li1_vpwr[0], width, rails.li1_vpwr[1]));
    let mut x = template.tracks.li1_offset;
    while x + MCON / 2 <= width {
        for y in [0, template.site.height] {
            cell.rect(Layer::Mcon, Rect::centred(x, y, MCON, MCON));
        }
        x += template.tracks.li1_pitch;
    }

    // well, implants and outline
    let overhang = wells.nwell_side_overhang;
    cell.rect(Layer::Nwell, Rect::new(-overhang, wells.nwell[0], width + overhang, wells.nwell[1]));
    cell.rect(Layer::Nsdm, Rect::new(0, wells.nsdm[0], width, wells.nsdm[1]));
    cell.rect(Layer::Psdm, Rect::new(0, wells.psdm[0], width, wells.psdm[1]));
    cell.rect(Layer::AreaidSc, cell.outline());
    cell.rect(Layer::PrBoundary, cell.outline());
}

/// Supply and well pins, which follow the signal pins in the kit's port order
/// (VGND VNB VPB VPWR). The rail pins cover the rail inside the outline. VNB
/// and VPB are labels on the substrate and the nwell, as in the kit's GDS.
/// They have no shape in the LEF: the platform's technology LEF has no well
/// layers, and its own cells' met1 squares for them lie on the rails' metal.
pub fn supply_pins(cell: &Cell, template: &Template) -> Vec<Pin> {
    let width = cell.width;
    let height = template.site.height;
    let rails = &template.rails;
    let vgnd_inside = Rect::new(0, 0, width, rails.met1_vgnd[1]);
    let vpwr_inside = Rect::new(0, rails.met1_vpwr[0], width, height);
    let vgnd = Rect::new(0, rails.met1_vgnd[0], width, rails.met1_vgnd[1]);
    let vpwr = Rect::new(0, rails.met1_vpwr[0], width, rails.met1_vpwr[1]);
    vec![
        Pin {
            name: "VGND".into(),
            layer: PinLayer::Met1,
            direction: Direction::Inout,
            pin_use: PinUse::Ground,
            label: vgnd_inside,
            shapes: vec![vgnd],
        },
        Pin {
            name: "VNB".into(),
            layer: PinLayer::Pwell,
            direction: Direction::Inout,
            pin_use: PinUse::Ground,
            label: vgnd_inside,
            shapes: Vec::new(),
        },
        Pin {
            name: "VPB".into(),
            layer: PinLayer::Nwell,
            direction: Direction::Inout,
            pin_use: PinUse::Power,
            label: vpwr_inside,
            shapes: Vec::new(),
        },
        Pin {
            name: "VPWR".into(),
            layer: PinLayer::Met1,
            direction: Direction::Inout,
            pin_use: PinUse::Power,
            label: vpwr_inside,
            shapes: vec![vpwr],
        },
    ]
}

/// A licon square centred at (x, y).
pub fn licon(cell: &mut Cell, x: i64, y: i64) -> Rect {
    let cut = Rect::centred(x, y, LICON, LICON);
    cell.rect(Layer::Licon, cut);
    cut
}

/// An mcon at (x, y) with li1 under it and a met1 landing that meets the
/// met1 minimum area (0.083 um2).
pub fn mcon(cell: &mut Cell, x: i64, y: i64, horizontal: bool) -> Rect {
    let cut = Rect::centred(x, y, MCON, MCON);
    cell.rect(Layer::Mcon, cut);
    cell.rect(Layer::Li1, cut);
    let landing = if horizontal {
        cut.grown_xy(MET1_ENCLOSE_MCON_ONE, MET1_ENCLOSE_MCON)
    } else {
        cut.grown_xy(MET1_ENCLOSE_MCON, MET1_ENCLOSE_MCON_ONE)
    };
    cell.rect(Layer::Met1, landing);
    landing
}

/// Replaces npc shapes that stand closer than the kit's npc spacing
/// (0.27 um) with the rectangle that holds each such group. Magic bridges
/// such gaps itself when it writes GDS, and the hull contains its result.
pub fn merge_npc(cell: &mut Cell) {
    const NPC_SPACE: i64 = 270;
    let mut groups: Vec<Rect> = Vec::new();
    let mut rest = Vec::new();
    for (layer, shape) in cell.shapes.drain(..) {
        match (layer, &shape) {
            (Layer::Npc, geometry::Shape::Rect(rect)) => groups.push(*rect),
            _ => rest.push((layer, shape)),
        }
    }
    let near = |a: &Rect, b: &Rect| {
        let dx = (a.x0 - b.x1).max(b.x0 - a.x1).max(0);
        let dy = (a.y0 - b.y1).max(b.y0 - a.y1).max(0);
        dx * dx + dy * dy < NPC_SPACE * NPC_SPACE
    };
    let mut merged = true;
    while merged {
        merged = false;
        'outer: for i in 0..groups.len() {
            for j in i + 1..groups.len() {
                if near(&groups[i], &groups[j]) {
                    let hull = groups[i].hull(&groups[j]);
                    groups.swap_remove(j);
                    groups[i] = hull;
                    merged = true;
                    break 'outer;
                }
            }
        }
    }
    cell.shapes = rest;
    for rect in groups {
        cell.rect(Layer::Npc, rect);
    }
}
