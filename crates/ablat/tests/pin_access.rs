//! Every signal pin of every generator leaves room for the router's first via,
//! with the platform's L1M1_PR and M1M2_PR read from $FLOW_HOME. The rules here
//! are necessary conditions only. detailed_route also picks the coordinates it
//! tries on a pin, and the pin access block (`make pinaccess`) is the judge.

use std::path::{Path, PathBuf};

use ablat::cdl;
use ablat::cells::GENERATORS;
use ablat::draw::rules::{MCON, MET1_SPACE, MET1_WIDTH};
use ablat::template::Template;
use ablat::wire::{met1_pin, signal_pin};
use geometry::{Cell, Direction, Layer, PinLayer, PinUse, Rect, Region};

/// How far a met1 wire must run from the mcon's centre before it is clear.
/// OpenROAD 26Q2 refused a pad whose only way out was a 0.14 um channel that
/// met a wall 0.625 um from the centre, and took it at 0.630 um, in every
/// direction, which is this reach plus the met1 space.
const REACH: i64 = 490;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn nm(text: &str) -> i64 {
    let value: f64 = text.parse().unwrap_or_else(|_| panic!("cannot read {text:?} as microns"));
    (value * 1000.0).round() as i64
}

/// Half the width and half the height of a via's shape on `layer`.
fn via_half(via: &str, layer: &str) -> (i64, i64) {
    let flow = std::env::var("FLOW_HOME").expect("FLOW_HOME must point at the ORFS flow folder");
    let text = std::fs::read_to_string(Path::new(&flow).join("platforms/sky130hs/lef/sky130_fd_sc_hs.tlef")).unwrap();
    let lines: Vec<&str> = text.lines().map(str::trim).collect();
    let start = lines.iter().position(|line| *line == format!("VIA {via} DEFAULT")).unwrap_or_else(|| panic!("no VIA {via}"));
    let shape = start + lines[start..].iter().position(|line| *line == format!("LAYER {layer} ;")).unwrap_or_else(|| panic!("no {layer} in {via}"));
    let values: Vec<i64> = lines[shape + 1].strip_prefix("RECT ").unwrap().trim_end_matches(';').split_whitespace().map(nm).collect();
    (values[2], values[3])
}

fn drawn() -> Vec<Cell> {
    let template = Template::load(&root().join("tech/template.toml")).unwrap();
    GENERATORS
        .iter()
        .map(|generator| {
            let text = std::fs::read_to_string(root().join("cells").join(format!("{}.cdl", generator.name))).unwrap();
            let subckt = cdl::parse(&text, generator.name).unwrap();
            (generator.draw)(&template, &subckt).unwrap()
        })
        .collect()
}

fn distance(a: &Rect, b: &Rect) -> f64 {
    let dx = (a.x0 - b.x1).max(b.x0 - a.x1).max(0) as f64;
    let dy = (a.y0 - b.y1).max(b.y0 - a.y1).max(0) as f64;
    dx.hypot(dy)
}

fn clear(shape: &Rect, others: &Region) -> bool {
    others.rects().iter().all(|rect| distance(shape, rect) >= MET1_SPACE as f64)
}

/// mcon places on an li1 pin, on Magic's 5 nm grid, whose landing in either
/// direction keeps the met1 space from all of the cell's met1, and from which
/// a met1 wire of the least width leaves straight on at least one side.
fn li1_places(cell: &Cell, shapes: &[Rect], (half_x, half_y): (i64, i64)) -> usize {
    let met1 = cell.region(Layer::Met1);
    let half = MET1_WIDTH / 2;
    let mut places = 0;
    for shape in shapes {
        for x in (shape.x0 + MCON / 2..=shape.x1 - MCON / 2).step_by(5) {
            for y in (shape.y0 + MCON / 2..=shape.y1 - MCON / 2).step_by(5) {
                let ways = [
                    Rect::new(x - half, y, x + half, y + REACH),
                    Rect::new(x - half, y - REACH, x + half, y),
                    Rect::new(x, y - half, x + REACH, y + half),
                    Rect::new(x - REACH, y - half, x, y + half),
                ];
                if !ways.iter().any(|way| clear(way, &met1)) {
                    continue;
                }
                for (dx, dy) in [(half_x, half_y), (half_y, half_x)] {
                    if clear(&Rect::new(x - dx, y - dy, x + dx, y + dy), &met1) {
                        places += 1;
                    }
                }
            }
        }
    }
    places
}

/// M1M2_PR places along the middle of a met1 pin's shapes, with the cut on
/// the shape and the via's met1 keeping the met1 space from the cell's other
/// met1 and from the places counted before it. Only the middle is tried,
/// because that is the met1 track that the router takes the pin on.
fn met1_places(cell: &Cell, shapes: &[Rect], (half_x, half_y): (i64, i64), cut: i64) -> usize {
    let others = cell.region(Layer::Met1).minus(&Region::from_rects(shapes.iter().copied()));
    let mut places = 0;
    for shape in shapes {
        let (x, y) = shape.centre();
        let centres: Vec<(i64, i64)> = if shape.width() >= shape.height() {
            (shape.x0 + cut..=shape.x1 - cut).step_by(5).map(|x| (x, y)).collect()
        } else {
            (shape.y0 + cut..=shape.y1 - cut).step_by(5).map(|y| (x, y)).collect()
        };
        let mut last: Option<Rect> = None;
        for (x, y) in centres {
            let via = Rect::new(x - half_x, y - half_y, x + half_x, y + half_y);
            if clear(&via, &others) && last.map_or(true, |last| distance(&via, &last) >= MET1_SPACE as f64) {
                places += 1;
                last = Some(via);
            }
        }
    }
    places
}

#[test]
fn every_signal_pin_has_room_for_the_first_via() {
    let landing = via_half("L1M1_PR", "met1");
    let via = via_half("M1M2_PR", "met1");
    let cut = via_half("M1M2_PR", "via").0;
    let mut missing = Vec::new();
    for cell in drawn() {
        for pin in cell.pins.iter().filter(|pin| pin.pin_use == PinUse::Signal) {
            match pin.layer {
                PinLayer::Li1 if li1_places(&cell, &pin.shapes, landing) == 0 => missing.push(format!("{}/{} (no mcon)", cell.name, pin.name)),
                PinLayer::Met1 => {
                    let places = met1_places(&cell, &pin.shapes, via, cut);
                    if places < 2 {
                        missing.push(format!("{}/{} ({places} places for M1M2_PR)", cell.name, pin.name));
                    }
                }
                _ => {}
            }
        }
    }
    assert!(missing.is_empty(), "no room for the router on {}", missing.join(", "));
}

// Synthetic cells at the limits

const PAD: (i64, i64) = (1920, 1665);

/// A cell whose pin A is a 0.17 um li1 pad, with met1 walls at the given
/// distances west, east, south and north of L1M1_PR's landing on it. A side
/// given as None is open. The side walls run 1 um past the landing, so that a
/// north wall closer than that closes a pocket.
fn pad_cell(gaps: [Option<i64>; 4]) -> Cell {
    let (half_x, half_y) = via_half("L1M1_PR", "met1");
    let (x, y) = PAD;
    let landing = Rect::new(x - half_x, y - half_y, x + half_x, y + half_y);
    let [west, east, south, north] = gaps;
    let mut cell = Cell::new("pad", 3840, 3330);
    if let Some(gap) = west {
        cell.rect(Layer::Met1, Rect::new(landing.x0 - gap - 300, landing.y0 - 1000, landing.x0 - gap, landing.y1 + 1000));
    }
    if let Some(gap) = east {
        cell.rect(Layer::Met1, Rect::new(landing.x1 + gap, landing.y0 - 1000, landing.x1 + gap + 300, landing.y1 + 1000));
    }
    if let Some(gap) = south {
        cell.rect(Layer::Met1, Rect::new(landing.x0 - 1000, landing.y0 - gap - 300, landing.x1 + 1000, landing.y0 - gap));
    }
    if let Some(gap) = north {
        cell.rect(Layer::Met1, Rect::new(landing.x0 - 1000, landing.y1 + gap, landing.x1 + 1000, landing.y1 + gap + 300));
    }
    cell.pins.push(signal_pin("A", Direction::Input, vec![Rect::centred(x, y, MCON, MCON)]));
    cell
}

fn pad_places(cell: &Cell) -> usize {
    li1_places(cell, &cell.pins[0].shapes, via_half("L1M1_PR", "met1"))
}

#[test]
fn pad_open_on_one_side_passes() {
    let space = Some(MET1_SPACE);
    assert_eq!(pad_places(&pad_cell([space, space, space, None])), 1);
}

#[test]
fn pad_open_on_one_side_five_nm_closer_is_refused() {
    let closer = Some(MET1_SPACE - 5);
    assert_eq!(pad_places(&pad_cell([closer, closer, Some(MET1_SPACE), None])), 0);
}

#[test]
fn pad_boxed_at_the_met1_space_is_refused() {
    let space = Some(MET1_SPACE);
    assert_eq!(pad_places(&pad_cell([space, space, space, space])), 0);
}

// The north wall of a pocket at exactly the reach from the mcon's centre, and
// 5 nm short of it. Each side wall is at the met1 space.
#[test]
fn pocket_as_deep_as_the_reach_passes() {
    let (_, half_y) = via_half("L1M1_PR", "met1");
    let space = Some(MET1_SPACE);
    let north = REACH + MET1_SPACE - half_y;
    assert_eq!(pad_places(&pad_cell([space, space, space, Some(north)])), 1);
    assert_eq!(pad_places(&pad_cell([space, space, space, Some(north - 5)])), 0);
}

/// A 0.23 um met1 pin like a clock track, with a met1 wire at the met1 space
/// above it, broken by 0.8 um gaps that start at the given x.
fn track_cell(gaps: &[i64]) -> Cell {
    let track = Rect::new(500, 1180, 7500, 1410);
    let mut cell = Cell::new("track", 8000, 3330);
    let mut x = track.x0;
    for &gap in gaps {
        cell.rect(Layer::Met1, Rect::new(x, track.y1 + MET1_SPACE, gap, track.y1 + MET1_SPACE + 140));
        x = gap + 800;
    }
    cell.rect(Layer::Met1, Rect::new(x, track.y1 + MET1_SPACE, track.x1, track.y1 + MET1_SPACE + 140));
    cell.rect(Layer::Met1, track);
    cell.pins.push(met1_pin("CLK", Direction::Input, vec![track]));
    cell
}

fn track_places(cell: &Cell) -> usize {
    met1_places(cell, &cell.pins[0].shapes, via_half("M1M2_PR", "met1"), via_half("M1M2_PR", "via").0)
}

#[test]
fn met1_pin_with_one_place_is_refused() {
    assert_eq!(track_places(&track_cell(&[3000])), 1);
    assert_eq!(track_places(&track_cell(&[1500, 5000])), 2);
    assert_eq!(track_places(&track_cell(&[])), 0);
}
