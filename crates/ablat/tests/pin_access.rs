//! Every li1 signal pin of every generator leaves room for the router's mcon
//! and its met1 landing, the platform's L1M1_PR read from $FLOW_HOME.

use std::path::{Path, PathBuf};

use ablat::cdl;
use ablat::cells::GENERATORS;
use ablat::draw::rules::{MCON, MET1_SPACE};
use ablat::template::Template;
use geometry::{Cell, Layer, PinLayer, PinUse, Rect};

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn nm(text: &str) -> i64 {
    let value: f64 = text.parse().unwrap_or_else(|_| panic!("cannot read {text:?} as microns"));
    (value * 1000.0).round() as i64
}

/// Half the width and half the height of L1M1_PR's met1.
fn landing() -> (i64, i64) {
    let flow = std::env::var("FLOW_HOME").expect("FLOW_HOME must point at the ORFS flow folder");
    let text = std::fs::read_to_string(Path::new(&flow).join("platforms/sky130hs/lef/sky130_fd_sc_hs.tlef")).unwrap();
    let lines: Vec<&str> = text.lines().map(str::trim).collect();
    let via = lines.iter().position(|line| *line == "VIA L1M1_PR DEFAULT").expect("no VIA L1M1_PR");
    let met1 = via + lines[via..].iter().position(|line| *line == "LAYER met1 ;").expect("no met1 in L1M1_PR");
    let values: Vec<i64> = lines[met1 + 1].strip_prefix("RECT ").unwrap().trim_end_matches(';').split_whitespace().map(nm).collect();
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

/// mcon places on a pin, on Magic's 5 nm grid, whose landing in either
/// direction keeps the met1 space from all of the cell's met1.
fn access_places(cell: &Cell, shapes: &[Rect], (half_x, half_y): (i64, i64)) -> usize {
    let met1 = cell.region(Layer::Met1);
    let mut places = 0;
    for shape in shapes {
        for x in (shape.x0 + MCON / 2..=shape.x1 - MCON / 2).step_by(5) {
            for y in (shape.y0 + MCON / 2..=shape.y1 - MCON / 2).step_by(5) {
                for (dx, dy) in [(half_x, half_y), (half_y, half_x)] {
                    let landing = Rect::new(x - dx, y - dy, x + dx, y + dy);
                    if met1.rects().iter().all(|rect| distance(&landing, rect) >= MET1_SPACE as f64) {
                        places += 1;
                    }
                }
            }
        }
    }
    places
}

#[test]
fn every_li1_pin_has_room_for_an_mcon() {
    let landing = landing();
    let mut missing = Vec::new();
    for cell in drawn() {
        for pin in cell.pins.iter().filter(|pin| pin.pin_use == PinUse::Signal && pin.layer == PinLayer::Li1) {
            if access_places(&cell, &pin.shapes, landing) == 0 {
                missing.push(format!("{}/{}", cell.name, pin.name));
            }
        }
    }
    assert!(missing.is_empty(), "no room for an mcon on {}", missing.join(", "));
}
