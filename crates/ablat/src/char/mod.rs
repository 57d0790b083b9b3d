//! The characteriser: ngspice sessions on the extracted netlists, tables and views.

pub mod model;
