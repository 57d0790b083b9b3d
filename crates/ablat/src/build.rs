//! `ablat build`: draws each cell, then writes its GDS, .mag, LEF and a copy
//! of its CDL. Every cell is drawn before any file is written, so that an
//! error leaves the output folder as it was.

use std::path::{Path, PathBuf};

use geometry::Cell;

use crate::cdl;
use crate::cells::{self, GENERATORS};
use crate::template::Template;

pub struct Options {
    pub cells: Vec<String>,
    pub all: bool,
    pub out: PathBuf,
    /// The project's root, which holds tech/ and cells/.
    pub root: PathBuf,
}

struct Drawn {
    cell: Cell,
    cdl: String,
    gds: Vec<u8>,
    mag: String,
    lef: String,
}

fn draw(name: &str, template: &Template, root: &Path) -> Result<Drawn, String> {
    let generator = cells::find(name).ok_or_else(|| format!("no generator for cell {name}"))?;
    let cdl_path = root.join("cells").join(format!("{name}.cdl"));
    let cdl = std::fs::read_to_string(&cdl_path).map_err(|error| format!("{}: cannot read: {error}", cdl_path.display()))?;
    let subckt = cdl::parse(&cdl, name).map_err(|error| format!("{}: {error}", cdl_path.display()))?;
    let cell = (generator.draw)(template, &subckt).map_err(|error| format!("{name}: {error}"))?;

    let mut gds = Vec::new();
    geometry::gds::library(&[&cell])
        .and_then(|library| library.write(&mut gds).map_err(|error| geometry::Error::new(error.to_string())))
        .map_err(|error| format!("{name}: GDS: {error}"))?;
    let mag = geometry::mag::text(&cell).map_err(|error| format!("{name}: .mag: {error}"))?;
    let lef = geometry::lef::to_text(&cell).map_err(|error| format!("{name}: LEF: {error}"))?;
    Ok(Drawn { cell, cdl, gds, mag, lef })
}

fn write(path: &Path, bytes: &[u8]) -> Result<(), String> {
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder).map_err(|error| format!("{}: {error}", folder.display()))?;
    }
    std::fs::write(path, bytes).map_err(|error| format!("{}: {error}", path.display()))
}

/// Builds the cells and returns one line for each file written.
pub fn build(options: &Options) -> Result<Vec<String>, String> {
    let template = Template::load(&options.root.join("tech/template.toml"))?;
    let names: Vec<String> = if options.all {
        GENERATORS.iter().map(|generator| generator.name.to_string()).collect()
    } else {
        options.cells.clone()
    };

    let drawn = names.iter().map(|name| draw(name, &template, &options.root)).collect::<Result<Vec<_>, _>>()?;

    let mut written = Vec::new();
    for cell in drawn {
        let name = &cell.cell.name;
        let files = [
            (options.out.join("gds").join(format!("{name}.gds")), cell.gds.as_slice()),
            (options.out.join("mag").join(format!("{name}.mag")), cell.mag.as_bytes()),
            (options.out.join("lef").join(format!("{name}.lef")), cell.lef.as_bytes()),
            (options.out.join("cdl").join(format!("{name}.cdl")), cell.cdl.as_bytes()),
        ];
        for (path, bytes) in files {
            write(&path, bytes)?;
            written.push(path.display().to_string());
        }
    }
    Ok(written)
}
