use geometry::Cell;

use crate::cdl::Subckt;
use crate::template::Template;

pub fn draw(template: &Template, subckt: &Subckt) -> Result<Cell, String> {
    let _ = subckt;
    let mut cell = Cell::new("ab_dfxtp_tspc_1", 8 * template.site.width, template.site.height);
    crate::draw::frame(&mut cell, template);
    cell.pins = crate::draw::supply_pins(&cell, template);
    Ok(cell)
}
