//! The cell generators. Each takes the row template and the cell's own CDL,
//! whose device sizes it draws, and returns the finished layout.

use geometry::Cell;

use crate::cdl::Subckt;
use crate::template::Template;

pub mod dfxtp_sft;
pub mod dfxtp_tspc;
pub mod dlxtp_p;
pub mod pgen;

pub struct Generator {
    pub name: &'static str,
    pub draw: fn(&Template, &Subckt) -> Result<Cell, String>,
}

pub const GENERATORS: &[Generator] = &[
    Generator { name: "ab_dfxtp_tspc_1", draw: dfxtp_tspc::draw },
    Generator { name: pgen::NAME, draw: pgen::draw },
    Generator { name: dlxtp_p::NAME, draw: dlxtp_p::draw },
    Generator { name: dfxtp_sft::NAME, draw: dfxtp_sft::draw },
];

pub fn find(name: &str) -> Option<&'static Generator> {
    GENERATORS.iter().find(|generator| generator.name == name)
}
