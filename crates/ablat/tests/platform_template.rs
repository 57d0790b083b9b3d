//! Holds tech/template.toml to the sky130hs platform's LEF, track file and
//! GDS, read at run time from $FLOW_HOME.

use std::path::{Path, PathBuf};

use ablat::template::Template;
use gds21::{GdsElement, GdsLibrary};

fn platform() -> PathBuf {
    let flow = std::env::var("FLOW_HOME").expect("FLOW_HOME must point at the ORFS flow folder");
    let folder = Path::new(&flow).join("platforms/sky130hs");
    assert!(folder.is_dir(), "{} is missing", folder.display());
    folder
}

fn template() -> Template {
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
    Template::load(&root.join("tech/template.toml")).unwrap()
}

fn nm(text: &str) -> i64 {
    let value: f64 = text.parse().unwrap_or_else(|_| panic!("cannot read {text:?} as microns"));
    (value * 1000.0).round() as i64
}

/// The lines between `start` and the next line equal to `end`.
fn block<'a>(text: &'a str, start: &str, end: &str) -> Vec<&'a str> {
    let lines: Vec<&str> = text.lines().map(str::trim).collect();
    let first = lines.iter().position(|line| *line == start).unwrap_or_else(|| panic!("no {start:?}"));
    let last = first + lines[first..].iter().position(|line| *line == end).unwrap_or_else(|| panic!("no {end:?}"));
    lines[first..last].to_vec()
}

fn rects(lines: &[&str]) -> Vec<[i64; 4]> {
    lines
        .iter()
        .filter_map(|line| line.strip_prefix("RECT "))
        .map(|rest| {
            let values: Vec<i64> = rest.trim_end_matches(';').split_whitespace().map(nm).collect();
            [values[0], values[1], values[2], values[3]]
        })
        .collect()
}

#[test]
fn site_matches_the_technology_lef() {
    let text = std::fs::read_to_string(platform().join("lef/sky130_fd_sc_hs.tlef")).unwrap();
    let site = block(&text, "SITE unit", "END unit");
    let size = site.iter().find_map(|line| line.strip_prefix("SIZE ")).expect("SITE unit has a SIZE");
    let words: Vec<&str> = size.split_whitespace().collect();
    let template = template();
    assert_eq!(template.site.name, "unit");
    assert_eq!((nm(words[0]), nm(words[2])), (template.site.width, template.site.height));
}

#[test]
fn rails_match_the_inverter_lef() {
    let text = std::fs::read_to_string(platform().join("lef/sky130_fd_sc_hs_merged.lef")).unwrap();
    let inverter = block(&text, "MACRO sky130_fd_sc_hs__inv_1", "END sky130_fd_sc_hs__inv_1");
    let template = template();
    let pin = |name: &str| -> Vec<[i64; 4]> {
        let start = inverter.iter().position(|line| *line == format!("PIN {name}")).unwrap();
        let end = start + inverter[start..].iter().position(|line| *line == format!("END {name}")).unwrap();
        rects(&inverter[start..end])
    };
    let vgnd = pin("VGND")[0];
    let vpwr = pin("VPWR")[0];
    assert_eq!([vgnd[1], vgnd[3]], template.rails.met1_vgnd);
    assert_eq!([vpwr[1], vpwr[3]], template.rails.met1_vpwr);

    let obs_start = inverter.iter().position(|line| *line == "OBS").unwrap();
    let li1 = rects(&inverter[obs_start..]);
    assert!(li1.iter().any(|rect| [rect[1], rect[3]] == template.rails.li1_vgnd), "no li1 rail at {:?}", template.rails.li1_vgnd);
    assert!(li1.iter().any(|rect| [rect[1], rect[3]] == template.rails.li1_vpwr), "no li1 rail at {:?}", template.rails.li1_vpwr);

    let input = pin("A");
    let layer = inverter.iter().skip_while(|line| **line != "PIN A").find_map(|line| line.strip_prefix("LAYER ")).unwrap();
    assert_eq!(layer.trim_end_matches(';').trim(), template.pins.layer);
    assert!(!input.is_empty());
}

#[test]
fn tracks_match_make_tracks() {
    let text = std::fs::read_to_string(platform().join("make_tracks.tcl")).unwrap();
    let template = template();
    let option = |layer: &str, name: &str| -> i64 {
        let line = text.lines().find(|line| line.starts_with(&format!("make_tracks {layer} "))).unwrap();
        let words: Vec<&str> = line.split_whitespace().collect();
        let index = words.iter().position(|word| *word == name).unwrap();
        nm(words[index + 1])
    };
    assert_eq!(option("li1", "-x_pitch"), template.tracks.li1_pitch);
    assert_eq!(option("li1", "-x_offset"), template.tracks.li1_offset);
    assert_eq!(option("met1", "-y_pitch"), template.tracks.met1_pitch);
    assert_eq!(option("met1", "-y_offset"), template.tracks.met1_offset);
}

/// Bounding boxes of each listed cell's shapes on one layer and datatype.
fn boxes(library: &GdsLibrary, cell: &str, layer: (i16, i16)) -> Vec<[i64; 4]> {
    let structure = library.structs.iter().find(|item| item.name == cell).unwrap_or_else(|| panic!("no {cell} in the GDS"));
    structure
        .elems
        .iter()
        .filter_map(|element| match element {
            GdsElement::GdsBoundary(shape) if (shape.layer, shape.datatype) == layer => {
                let xs = shape.xy.iter().map(|point| point.x as i64);
                let ys = shape.xy.iter().map(|point| point.y as i64);
                Some([xs.clone().min().unwrap(), ys.clone().min().unwrap(), xs.max().unwrap(), ys.max().unwrap()])
            }
            _ => None,
        })
        .collect()
}

#[test]
fn wells_implants_and_outline_match_the_platform_gds() {
    let library = GdsLibrary::open(platform().join("gds/sky130_fd_sc_hs.gds")).unwrap();
    let template = template();
    let wells = &template.wells;
    let tap = "sky130_fd_sc_hs__tapvpwrvgnd_1";
    let inverter = "sky130_fd_sc_hs__inv_1";

    for (cell, width) in [(tap, 480), (inverter, 1440)] {
        let nwell = boxes(&library, cell, (64, 20));
        assert_eq!(nwell.len(), 1, "{cell} has one nwell");
        let overhang = wells.nwell_side_overhang;
        assert_eq!(nwell[0], [-overhang, wells.nwell[0], width + overhang, wells.nwell[1]], "{cell} nwell");

        let outline = [0, 0, width, template.site.height];
        let [layer, datatype] = template.outline.areaid_standardc;
        assert_eq!(boxes(&library, cell, (layer, datatype)), vec![outline], "{cell} areaid.standardc");
        // the platform draws its outline on 236/0, where Magic writes 235/4
        assert_eq!(boxes(&library, cell, (236, 0)), vec![outline], "{cell} outline");
    }

    let nsdm = boxes(&library, inverter, (93, 44));
    let psdm = boxes(&library, inverter, (94, 20));
    assert_eq!(nsdm, vec![[0, wells.nsdm[0], 1440, wells.nsdm[1]]]);
    assert_eq!(psdm, vec![[0, wells.psdm[0], 1440, wells.psdm[1]]]);
}
