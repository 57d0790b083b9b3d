//! GDS through gds21, one structure a cell, 1 nm database unit.

use std::path::Path;

use gds21::{GdsBoundary, GdsDateTime, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

use crate::layers::{PWELL_LABEL, PWELL_PIN};
use crate::{Cell, Error, Layer, PinLayer, Rect, Shape};

/// The dates are fixed so that the same cell always gives the same bytes.
fn fixed_date() -> GdsDateTime {
    GdsDateTime { year: 100, month: 1, day: 1, hour: 0, minute: 0, second: 0 }
}

fn point(x: i64, y: i64) -> Result<GdsPoint, Error> {
    let x = i32::try_from(x).map_err(|_| Error::new(format!("coordinate {x} nm is out of GDS range")))?;
    let y = i32::try_from(y).map_err(|_| Error::new(format!("coordinate {y} nm is out of GDS range")))?;
    Ok(GdsPoint::new(x, y))
}

fn boundary(gds: (i16, i16), points: &[(i64, i64)]) -> Result<GdsElement, Error> {
    let mut xy = points.iter().map(|&(x, y)| point(x, y)).collect::<Result<Vec<_>, _>>()?;
    xy.push(point(points[0].0, points[0].1)?);
    Ok(GdsElement::GdsBoundary(GdsBoundary { layer: gds.0, datatype: gds.1, xy, ..Default::default() }))
}

fn rect_points(rect: &Rect) -> Vec<(i64, i64)> {
    vec![(rect.x0, rect.y0), (rect.x1, rect.y0), (rect.x1, rect.y1), (rect.x0, rect.y1)]
}

fn text(gds: (i16, i16), string: &str, at: (i64, i64)) -> Result<GdsElement, Error> {
    Ok(GdsElement::GdsTextElem(GdsTextElem {
        string: string.to_string(),
        layer: gds.0,
        texttype: gds.1,
        xy: point(at.0, at.1)?,
        ..Default::default()
    }))
}

pub fn pin_datatypes(layer: PinLayer) -> ((i16, i16), (i16, i16)) {
    match layer {
        PinLayer::Li1 => (Layer::Li1.info().label.unwrap(), Layer::Li1.info().pin.unwrap()),
        PinLayer::Met1 => (Layer::Met1.info().label.unwrap(), Layer::Met1.info().pin.unwrap()),
        PinLayer::Nwell => (Layer::Nwell.info().label.unwrap(), Layer::Nwell.info().pin.unwrap()),
        PinLayer::Pwell => (PWELL_LABEL, PWELL_PIN),
    }
}

pub fn structure(cell: &Cell) -> Result<GdsStruct, Error> {
    cell.check_grid()?;
    let mut elems = Vec::new();
    for (layer, shape) in &cell.shapes {
        match shape {
            Shape::Rect(rect) => elems.push(boundary(layer.gds(), &rect_points(rect))?),
            Shape::Polygon(polygon) => elems.push(boundary(layer.gds(), &polygon.points)?),
        }
    }
    for pin in &cell.pins {
        let (label, pin_type) = pin_datatypes(pin.layer);
        elems.push(boundary(pin_type, &rect_points(&pin.label))?);
        elems.push(text(label, &pin.name, pin.label.centre())?);
    }
    let date = fixed_date();
    let mut structure = GdsStruct::new(&cell.name);
    structure.dates.modified = date.clone();
    structure.dates.accessed = date;
    structure.elems = elems;
    Ok(structure)
}

pub fn library(cells: &[&Cell]) -> Result<GdsLibrary, Error> {
    let mut library = GdsLibrary::new("ablat");
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.set_all_dates(fixed_date());
    for cell in cells {
        library.structs.push(structure(cell)?);
    }
    Ok(library)
}

pub fn write(cell: &Cell, path: &Path) -> Result<(), Error> {
    let library = library(&[cell])?;
    library
        .save(path)
        .map_err(|error| Error::new(format!("cannot write {}: {error}", path.display())))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::{Direction, Pin, PinUse};

    fn cell() -> Cell {
        let mut cell = Cell::new("ab_probe", 480, 3330);
        cell.rect(Layer::Met1, Rect::new(0, -245, 480, 245));
        cell.pins.push(Pin {
            name: "VGND".into(),
            layer: PinLayer::Met1,
            direction: Direction::Inout,
            pin_use: PinUse::Ground,
            label: Rect::new(0, 0, 480, 245),
            shapes: vec![Rect::new(0, -245, 480, 245)],
        });
        cell
    }

    fn bytes(cell: &Cell) -> Vec<u8> {
        let mut out = Vec::new();
        library(&[cell]).unwrap().write(&mut out).unwrap();
        out
    }

    #[test]
    fn same_cell_gives_same_bytes() {
        assert_eq!(bytes(&cell()), bytes(&cell()));
    }

    #[test]
    fn pin_has_its_pin_shape_and_centred_text() {
        let structure = structure(&cell()).unwrap();
        let text = structure.elems.iter().find_map(|element| match element {
            GdsElement::GdsTextElem(text) => Some(text.clone()),
            _ => None,
        });
        let text = text.expect("a text");
        assert_eq!((text.layer, text.texttype, text.string.as_str()), (68, 5, "VGND"));
        assert_eq!((text.xy.x, text.xy.y), (240, 122));
        let pins = structure
            .elems
            .iter()
            .filter(|element| matches!(element, GdsElement::GdsBoundary(shape) if (shape.layer, shape.datatype) == (68, 16)))
            .count();
        assert_eq!(pins, 1);
    }

    #[test]
    fn off_grid_cell_is_refused() {
        let mut cell = cell();
        cell.rect(Layer::Li1, Rect::new(1, 0, 171, 170));
        assert!(structure(&cell).is_err());
    }
}
