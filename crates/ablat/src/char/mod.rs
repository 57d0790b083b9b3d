//! The characteriser: ngspice sessions on the extracted netlists, tables and views.

pub mod liberty;
pub mod model;
pub mod verilog;
