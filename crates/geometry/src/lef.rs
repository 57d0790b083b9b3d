//! LEF abstracts through lef21.
//!
//! lef21 3.0.0-pre.2 writes the macro's first line as `MACRO name ;`, which
//! is not LEF, and refuses PATH shapes. We draw no paths, and `to_text`
//! rewrites that one line to `MACRO name` after lef21 has written the rest.

use std::path::Path;

use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection,
    LefPinUse, LefPoint, LefPort, LefShape, LefSymmetry,
};

use crate::region::Region;
use crate::{Cell, Direction, Error, Layer, Pin, PinLayer, PinUse, Rect};

/// The platform's site for every row cell.
pub const SITE: &str = "unit";

fn decimal(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3)
}

fn rect_geometry(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(decimal(rect.x0), decimal(rect.y0)),
        LefPoint::new(decimal(rect.x1), decimal(rect.y1)),
    ))
}

fn layer_geometries(layer_name: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: layer_name.to_string(),
        geometries: rects.iter().map(rect_geometry).collect(),
        ..Default::default()
    }
}

/// The LEF layer of a pin's port. Well pins have no LEF layer on this
/// platform, and a caller that gives them shapes gets met1.
fn port_layer(pin: &Pin) -> &'static str {
    match pin.layer {
        PinLayer::Li1 => "li1",
        PinLayer::Met1 | PinLayer::Nwell | PinLayer::Pwell => "met1",
    }
}

fn lef_pin(pin: &Pin) -> LefPin {
    let direction = match pin.direction {
        Direction::Input => LefPinDirection::Input,
        Direction::Output => LefPinDirection::Output { tristate: false },
        Direction::Inout => LefPinDirection::Inout,
    };
    let pin_use = match pin.pin_use {
        PinUse::Signal => LefPinUse::Signal,
        PinUse::Power => LefPinUse::Power,
        PinUse::Ground => LefPinUse::Ground,
    };
    LefPin {
        name: pin.name.clone(),
        ports: vec![LefPort { class: None, layers: vec![layer_geometries(port_layer(pin), &pin.shapes)] }],
        direction: Some(direction),
        use_: Some(pin_use),
        ..Default::default()
    }
}

pub fn macro_of(cell: &Cell) -> LefMacro {
    let mut pins: Vec<&Pin> = cell.pins.iter().filter(|pin| !pin.shapes.is_empty()).collect();
    pins.sort_by(|a, b| a.name.cmp(&b.name));

    let mut obs = Vec::new();
    for (layer, name) in [(Layer::Li1, "li1"), (Layer::Met1, "met1")] {
        let pin_metal = Region::from_rects(
            cell.pins
                .iter()
                .filter(|pin| matches!((pin.layer, layer), (PinLayer::Li1, Layer::Li1) | (PinLayer::Met1, Layer::Met1)))
                .flat_map(|pin| pin.shapes.iter().copied()),
        );
        let rest = cell.region(layer).minus(&pin_metal);
        if !rest.is_empty() {
            obs.push(layer_geometries(name, rest.rects()));
        }
    }

    LefMacro {
        name: cell.name.clone(),
        pins: pins.into_iter().map(lef_pin).collect(),
        obs,
        class: Some(LefMacroClass::Core { tp: None }),
        foreign: Some(LefForeign { cell_name: cell.name.clone(), pt: None, orient: None }),
        origin: Some(LefPoint::new(decimal(0), decimal(0))),
        size: Some((decimal(cell.width), decimal(cell.height))),
        symmetry: Some(vec![LefSymmetry::X, LefSymmetry::Y]),
        site: Some(SITE.to_string()),
        ..Default::default()
    }
}

pub fn to_text(cell: &Cell) -> Result<String, Error> {
    cell.check_grid()?;
    let library = LefLibrary {
        macros: vec![macro_of(cell)],
        version: Some(LefDecimal::new(58, 1)),
        bus_bit_chars: Some(('[', ']')),
        divider_char: Some('/'),
        ..Default::default()
    };
    let text = library.to_string().map_err(|error| Error::new(format!("lef21 cannot write {}: {error}", cell.name)))?;

    let written = format!("MACRO {} ; ", cell.name);
    let lines: Vec<String> = text
        .lines()
        .map(|line| if line.trim_end() == written.trim_end() { format!("MACRO {}", cell.name) } else { line.trim_end().to_string() })
        .collect();
    if !lines.iter().any(|line| *line == format!("MACRO {}", cell.name)) {
        return Err(Error::new(format!("lef21 wrote no MACRO line for {}", cell.name)));
    }
    Ok(lines.join("\n") + "\n")
}

pub fn write(cell: &Cell, path: &Path) -> Result<(), Error> {
    let text = to_text(cell)?;
    std::fs::write(path, text).map_err(|error| Error::new(format!("cannot write {}: {error}", path.display())))
}
