//! SKY130 drawing layers: the kit's GDS numbers and Magic's type names in one table.

use std::fmt;

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Layer {
    Nwell,
    Diff,
    Poly,
    Licon,
    Li1,
    Mcon,
    Met1,
    Nsdm,
    Psdm,
    Npc,
    AreaidSc,
    PrBoundary,
}

/// One row of the layer table. `magic` is the type that Magic paints for a
/// shape of this layer alone; diffusion, gates and contacts take their Magic
/// type from the layers beneath them (see `mag`), and implants, npc and the
/// outline have no type, only MASKHINTS and FIXED_BBOX.
pub struct LayerInfo {
    pub layer: Layer,
    pub name: &'static str,
    pub gds: (i16, i16),
    pub label: Option<(i16, i16)>,
    pub pin: Option<(i16, i16)>,
    pub magic: Option<&'static str>,
    pub lef: Option<&'static str>,
}

pub const LAYERS: &[LayerInfo] = &[
    LayerInfo { layer: Layer::Nwell, name: "nwell", gds: (64, 20), label: Some((64, 5)), pin: Some((64, 16)), magic: Some("nwell"), lef: None },
    LayerInfo { layer: Layer::Diff, name: "diff", gds: (65, 20), label: None, pin: None, magic: None, lef: None },
    LayerInfo { layer: Layer::Poly, name: "poly", gds: (66, 20), label: None, pin: None, magic: Some("poly"), lef: None },
    LayerInfo { layer: Layer::Licon, name: "licon1", gds: (66, 44), label: None, pin: None, magic: None, lef: None },
    LayerInfo { layer: Layer::Li1, name: "li1", gds: (67, 20), label: Some((67, 5)), pin: Some((67, 16)), magic: Some("locali"), lef: Some("li1") },
    LayerInfo { layer: Layer::Mcon, name: "mcon", gds: (67, 44), label: None, pin: None, magic: Some("viali"), lef: Some("mcon") },
    LayerInfo { layer: Layer::Met1, name: "met1", gds: (68, 20), label: Some((68, 5)), pin: Some((68, 16)), magic: Some("metal1"), lef: Some("met1") },
    LayerInfo { layer: Layer::Nsdm, name: "nsdm", gds: (93, 44), label: None, pin: None, magic: None, lef: None },
    LayerInfo { layer: Layer::Psdm, name: "psdm", gds: (94, 20), label: None, pin: None, magic: None, lef: None },
    LayerInfo { layer: Layer::Npc, name: "npc", gds: (95, 20), label: None, pin: None, magic: None, lef: None },
    LayerInfo { layer: Layer::AreaidSc, name: "areaid.standardc", gds: (81, 4), label: None, pin: None, magic: None, lef: None },
    LayerInfo { layer: Layer::PrBoundary, name: "prBoundary", gds: (235, 4), label: None, pin: None, magic: None, lef: None },
];

/// The substrate has no drawn layer in GDS. A pwell label names it: its
/// text goes on 64/59 and its pin on 122/16, as the kit's cells carry VNB.
pub const PWELL_LABEL: (i16, i16) = (64, 59);
pub const PWELL_PIN: (i16, i16) = (122, 16);

/// Magic's active-plane types for what diffusion, poly and licon make together.
pub mod magic_types {
    pub const NDIFF: &str = "ndiff";
    pub const PDIFF: &str = "pdiff";
    pub const NFET: &str = "scnmos";
    pub const PFET: &str = "scpmos";
    pub const NDIFF_CONTACT: &str = "ndiffc";
    pub const PDIFF_CONTACT: &str = "pdiffc";
    pub const POLY_CONTACT: &str = "polycont";
    pub const PWELL: &str = "pwell";
}

impl Layer {
    pub fn info(self) -> &'static LayerInfo {
        LAYERS
            .iter()
            .find(|row| row.layer == self)
            .expect("every layer has a row in LAYERS")
    }

    pub fn by_name(name: &str) -> Option<Layer> {
        LAYERS.iter().find(|row| row.name == name).map(|row| row.layer)
    }

    pub fn gds(self) -> (i16, i16) {
        self.info().gds
    }
}

impl fmt::Display for Layer {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(self.info().name)
    }
}
