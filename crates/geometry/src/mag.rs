//! Magic .mag text for sky130A at `magscale 1 2`, where one unit is 5 nm.
//!
//! Magic keeps one type at each point of a plane, so the writer resolves the
//! drawn layers into disjoint tiles: licon over diffusion becomes ndiffc or
//! pdiffc, over poly polycont; poly over diffusion becomes scnmos or scpmos,
//! whose presence makes Magic write areaid.standardc over FIXED_BBOX.
//! Diffusion under psdm is p-type. Implants and npc have no Magic type and go
//! out as MASKHINTS properties with exactly the drawn shapes.

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

use crate::layers::magic_types::*;
use crate::region::{edges, merge_cells, Region};
use crate::{Cell, Direction, Error, Layer, PinLayer, PinUse, Rect, GRID_NM};

fn units(nm: i64) -> i64 {
    nm / GRID_NM
}

fn rect_line(rect: &Rect) -> String {
    format!("rect {} {} {} {}", units(rect.x0), units(rect.y0), units(rect.x1), units(rect.y1))
}

/// Active-plane types of every tile, from diffusion, poly, licon and psdm.
fn active_plane(cell: &Cell) -> Result<BTreeMap<&'static str, Vec<Rect>>, Error> {
    let diff = cell.region(Layer::Diff);
    let poly = cell.region(Layer::Poly);
    let licon = cell.region(Layer::Licon);
    let psdm = cell.region(Layer::Psdm);
    let (xs, ys) = edges(&[&diff, &poly, &licon, &psdm]);
    let mut planes: BTreeMap<&'static str, Vec<Rect>> = BTreeMap::new();
    if xs.len() < 2 || ys.len() < 2 {
        return Ok(planes);
    }

    let columns = xs.len() - 1;
    let rows = ys.len() - 1;
    let mut cells: BTreeMap<&'static str, Vec<bool>> = BTreeMap::new();
    for row in 0..rows {
        for column in 0..columns {
            let (x, y) = (xs[column], ys[row]);
            let in_diff = diff.contains_point(x, y);
            let in_poly = poly.contains_point(x, y);
            let in_licon = licon.contains_point(x, y);
            let p_type = psdm.contains_point(x, y);
            let kind = match (in_licon, in_diff, in_poly) {
                (true, true, false) => Some(if p_type { PDIFF_CONTACT } else { NDIFF_CONTACT }),
                (true, false, true) => Some(POLY_CONTACT),
                (true, true, true) => {
                    return Err(Error::new(format!("{}: licon on a gate at ({x}, {y}) nm", cell.name)));
                }
                (true, false, false) => {
                    return Err(Error::new(format!("{}: licon on neither diffusion nor poly at ({x}, {y}) nm", cell.name)));
                }
                (false, true, true) => Some(if p_type { PFET } else { NFET }),
                (false, true, false) => Some(if p_type { PDIFF } else { NDIFF }),
                (false, false, true) => Some("poly"),
                (false, false, false) => None,
            };
            if let Some(kind) = kind {
                cells.entry(kind).or_insert_with(|| vec![false; columns * rows])[row * columns + column] = true;
            }
        }
    }
    for (kind, kept) in cells {
        planes.insert(kind, merge_cells(&kept, &xs, &ys));
    }
    Ok(planes)
}

fn port_line(index: usize, pin_use: PinUse, direction: Direction) -> String {
    let class = match pin_use {
        PinUse::Signal => "signal",
        PinUse::Power => "power",
        PinUse::Ground => "ground",
    };
    let direction = match direction {
        Direction::Input => "input",
        Direction::Output => "output",
        Direction::Inout => "bidirectional",
    };
    format!("port {index} nsew {class} {direction}")
}

fn hints(region: &Region) -> String {
    region
        .rects()
        .iter()
        .map(|rect| format!("{} {} {} {}", units(rect.x0), units(rect.y0), units(rect.x1), units(rect.y1)))
        .collect::<Vec<_>>()
        .join(" ")
}

pub fn text(cell: &Cell) -> Result<String, Error> {
    cell.check_grid()?;
    let mut planes = active_plane(cell)?;

    let licon = cell.region(Layer::Licon);
    let mcon = cell.region(Layer::Mcon);
    let li1 = cell.region(Layer::Li1).minus(&licon).minus(&mcon);
    let met1 = cell.region(Layer::Met1).minus(&mcon);
    let nwell = cell.region(Layer::Nwell);
    let pwell = Region::from_rects(cell.pins.iter().filter(|pin| pin.layer == PinLayer::Pwell).map(|pin| pin.label));
    for (kind, region) in [("nwell", &nwell), (PWELL, &pwell), ("locali", &li1), ("viali", &mcon), ("metal1", &met1)] {
        if !region.is_empty() {
            planes.insert(kind, region.rects().to_vec());
        }
    }

    // Magic's own order of types keeps the file stable
    let order = [
        "nwell", PWELL, NFET, PFET, NDIFF, PDIFF, NDIFF_CONTACT, PDIFF_CONTACT, "poly", POLY_CONTACT, "locali", "viali", "metal1",
    ];
    let mut out = String::new();
    out.push_str("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n");
    for kind in order {
        if let Some(rects) = planes.get(kind) {
            writeln!(out, "<< {kind} >>").unwrap();
            for rect in rects {
                writeln!(out, "{}", rect_line(rect)).unwrap();
            }
        }
    }

    if !cell.pins.is_empty() {
        out.push_str("<< labels >>\n");
    }
    for (index, pin) in cell.pins.iter().enumerate() {
        let kind = match pin.layer {
            PinLayer::Li1 => "locali",
            PinLayer::Met1 => "metal1",
            PinLayer::Nwell => "nwell",
            PinLayer::Pwell => PWELL,
        };
        let rect = &pin.label;
        writeln!(
            out,
            "flabel {kind} s {} {} {} {} 0 FreeSans 100 0 0 0 {}",
            units(rect.x0),
            units(rect.y0),
            units(rect.x1),
            units(rect.y1),
            pin.name
        )
        .unwrap();
        writeln!(out, "{}", port_line(index + 1, pin.pin_use, pin.direction)).unwrap();
    }

    out.push_str("<< properties >>\n");
    writeln!(out, "string FIXED_BBOX 0 0 {} {}", units(cell.width), units(cell.height)).unwrap();
    for (name, layer) in [("MASKHINTS_NPC", Layer::Npc), ("MASKHINTS_NSDM", Layer::Nsdm), ("MASKHINTS_PSDM", Layer::Psdm)] {
        let region = cell.region(layer);
        if !region.is_empty() {
            writeln!(out, "string {name} {}", hints(&region)).unwrap();
        }
    }
    out.push_str("<< end >>\n");
    Ok(out)
}

pub fn write(cell: &Cell, path: &Path) -> Result<(), Error> {
    let text = text(cell)?;
    std::fs::write(path, text).map_err(|error| Error::new(format!("cannot write {}: {error}", path.display())))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn transistor(p_type: bool) -> Cell {
        let mut cell = Cell::new("ab_probe", 960, 3330);
        cell.rect(Layer::Diff, Rect::new(100, 400, 800, 1000));
        cell.rect(Layer::Poly, Rect::new(400, 270, 550, 1130));
        cell.rect(Layer::Licon, Rect::new(160, 500, 330, 670));
        cell.rect(Layer::Li1, Rect::new(160, 420, 330, 750));
        if p_type {
            cell.rect(Layer::Psdm, Rect::new(0, 0, 960, 3330));
        }
        cell
    }

    #[test]
    fn gate_over_n_diffusion_is_scnmos() {
        let text = text(&transistor(false)).unwrap();
        assert!(text.contains("<< scnmos >>\nrect 80 80 110 200\n"), "{text}");
        assert!(text.contains("<< ndiffc >>\nrect 32 100 66 134\n"));
        assert!(!text.contains("pdiff"));
    }

    #[test]
    fn psdm_makes_it_p_type() {
        let text = text(&transistor(true)).unwrap();
        assert!(text.contains("<< scpmos >>"));
        assert!(text.contains("<< pdiffc >>"));
        assert!(text.contains("string MASKHINTS_PSDM 0 0 192 666"));
    }

    #[test]
    fn li1_under_a_contact_is_left_to_the_contact() {
        let text = text(&transistor(false)).unwrap();
        assert!(text.contains("<< locali >>\nrect 32 84 66 100\nrect 32 134 66 150\n"), "{text}");
    }

    #[test]
    fn licon_on_nothing_is_an_error() {
        let mut cell = transistor(false);
        cell.rect(Layer::Licon, Rect::new(2000, 2000, 2170, 2170));
        assert!(text(&cell).unwrap_err().message.contains("neither diffusion nor poly"));
    }

    #[test]
    fn licon_on_a_gate_is_an_error() {
        let mut cell = transistor(false);
        cell.rect(Layer::Licon, Rect::new(400, 600, 550, 750));
        assert!(text(&cell).unwrap_err().message.contains("on a gate"));
    }
}
