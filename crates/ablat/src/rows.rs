//! Placement of a cell's transistors in two diffusion rows.
//!
//! A generator lists the cell's columns from left to right. Each column is
//! either a node, where diffusion is shared or contacted, or a gate, where a
//! poly strip crosses the nMOS row, the pMOS row or both. This module works
//! out the x position of every column from the device lengths and the kit's
//! spacing rules and draws diffusion, gates and diffusion contacts. Wiring is
//! left to the generator, which reads positions back from `Placement`.

use geometry::{Cell, Layer, Rect};

use crate::cdl::{Device, Subckt};
use crate::draw::{licon, rules::*};

/// What one row holds at a node column.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Node<'a> {
    /// Diffusion with a stack of contacts, on this net.
    Contact(&'a str),
    /// Diffusion with one contact at the rail side, leaving the rest of the
    /// node free for an mcon.
    One(&'a str),
    /// Shared diffusion between two series devices, not contacted.
    Plain,
    /// The diffusion ends with a contact on the left net, and starts again
    /// after the kit's spacing with a contact on the right net.
    Break(&'a str, &'a str),
    /// No diffusion.
    Empty,
}

/// What one row holds at a gate column.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Gate<'a> {
    /// The named device of the CDL.
    Device(&'a str),
    /// The row's diffusion runs on under no poly: a wide node.
    Span,
    /// No diffusion and no poly.
    Empty,
}

/// Where a widened node puts its contacts.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Align {
    Left,
    Centre,
    Right,
}

#[derive(Clone, Copy, Debug)]
pub enum Column<'a> {
    /// A node, `extra` nm wider than the rules need, to leave room for wiring.
    Node { n: Node<'a>, p: Node<'a>, extra: i64, align: Align },
    Gate { n: Gate<'a>, p: Gate<'a> },
}

pub fn node<'a>(n: Node<'a>, p: Node<'a>) -> Column<'a> {
    Column::Node { n, p, extra: 0, align: Align::Centre }
}

pub fn wide<'a>(n: Node<'a>, p: Node<'a>, extra: i64, align: Align) -> Column<'a> {
    Column::Node { n, p, extra, align }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Polarity {
    N,
    P,
}

/// The vertical frame of the two rows, in nm.
#[derive(Clone, Copy, Debug)]
pub struct Rows {
    /// Bottom of every nMOS; the devices grow upwards from here.
    pub n_bottom: i64,
    /// Top of every pMOS; the devices grow downwards from here.
    pub p_top: i64,
    /// Left edge of the first diffusion.
    pub margin: i64,
}

/// Where each column landed, and the diffusion contacts drawn in it.
pub struct Placement {
    /// x0 and x1 of every column.
    pub columns: Vec<(i64, i64)>,
    pub width: i64,
    /// Diffusion contacts of each node column: (polarity, net, cut).
    pub contacts: Vec<Vec<(Polarity, String, Rect)>>,
    /// The drawn gate strip of every device: (device, polarity, poly over its diffusion).
    pub gates: Vec<(String, Polarity, Rect)>,
    rows: Rows,
    devices: Vec<Device>,
}

impl Placement {
    pub fn centre(&self, column: usize) -> i64 {
        let (x0, x1) = self.columns[column];
        (x0 + x1) / 2
    }

    pub fn gate(&self, device: &str) -> Rect {
        self.gates
            .iter()
            .find(|(name, _, _)| name == device)
            .map(|(_, _, rect)| *rect)
            .unwrap_or_else(|| panic!("no gate for {device}"))
    }

    pub fn device(&self, name: &str) -> &Device {
        self.devices.iter().find(|device| device.name == name).expect("placed device")
    }

    /// The diffusion contacts of a node column in one row.
    pub fn cuts(&self, column: usize, polarity: Polarity) -> Vec<Rect> {
        self.contacts[column].iter().filter(|(row, _, _)| *row == polarity).map(|(_, _, cut)| *cut).collect()
    }

    pub fn cuts_of(&self, column: usize, polarity: Polarity, net: &str) -> Vec<Rect> {
        self.contacts[column]
            .iter()
            .filter(|(row, name, _)| *row == polarity && *name == net)
            .map(|(_, _, cut)| *cut)
            .collect()
    }

    pub fn rows(&self) -> Rows {
        self.rows
    }
}

fn device_width_range(rows: &Rows, polarity: Polarity, width: i64) -> (i64, i64) {
    match polarity {
        Polarity::N => (rows.n_bottom, rows.n_bottom + width),
        Polarity::P => (rows.p_top - width, rows.p_top),
    }
}

/// Width a node column needs in one row, given whether gates stand on its left and right.
fn node_width(node: Node<'_>, gate_left: bool, gate_right: bool) -> i64 {
    let side = |gate: bool| if gate { LICON_GATE } else { DIFF_ENCLOSE_LICON };
    match node {
        Node::Contact(_) | Node::One(_) => side(gate_left) + LICON + side(gate_right),
        Node::Plain => POLY_SPACE,
        Node::Break(_, _) => side(gate_left) + LICON + DIFF_ENCLOSE_LICON + DIFF_SPACE + DIFF_ENCLOSE_LICON + LICON + side(gate_right),
        Node::Empty => POLY_SPACE,
    }
}

fn has_gate(column: Option<&Column<'_>>, polarity: Polarity) -> bool {
    match column {
        Some(Column::Gate { n, p }) => {
            let gate = if polarity == Polarity::N { n } else { p };
            matches!(gate, Gate::Device(_))
        }
        _ => false,
    }
}

/// Places and draws the rows. Every device of the subckt must appear exactly once.
pub fn place(cell: &mut Cell, subckt: &Subckt, rows: Rows, columns: &[Column<'_>], site_width: i64) -> Result<Placement, String> {
    let mut placed: Vec<&str> = Vec::new();
    let mut widths = Vec::new();
    let device_width = |column: Option<&Column<'_>>, polarity: Polarity| -> Option<i64> {
        match column {
            Some(Column::Gate { n, p }) => match if polarity == Polarity::N { n } else { p } {
                Gate::Device(name) => subckt.device(name).ok().map(|device| device.width),
                _ => None,
            },
            _ => None,
        }
    };
    for (index, column) in columns.iter().enumerate() {
        let width = match column {
            Column::Node { n, p, extra, .. } => {
                let left = index.checked_sub(1).and_then(|i| columns.get(i));
                let right = columns.get(index + 1);
                let mut width = node_width(*n, has_gate(left, Polarity::N), has_gate(right, Polarity::N))
                    .max(node_width(*p, has_gate(left, Polarity::P), has_gate(right, Polarity::P)));
                // the wider device's diffusion must pass its gate by 250 nm and
                // keep 75 nm from the narrower device's poly end
                for polarity in [Polarity::N, Polarity::P] {
                    if let (Some(a), Some(b)) = (device_width(left, polarity), device_width(right, polarity)) {
                        if a != b {
                            width = width.max(DIFF_EXTENSION + POLY_DIFF_SPACE);
                        }
                    }
                }
                width + extra
            }
            Column::Gate { n, p } => {
                let mut length = POLY_WIDTH;
                for (gate, polarity) in [(n, Polarity::N), (p, Polarity::P)] {
                    if let Gate::Device(name) = gate {
                        let device = subckt.device(name)?;
                        if device.is_nmos() != (polarity == Polarity::N) {
                            return Err(format!("{name} is placed in the wrong row"));
                        }
                        if placed.contains(name) {
                            return Err(format!("{name} is placed twice"));
                        }
                        placed.push(name);
                        length = length.max(device.length);
                    }
                }
                length
            }
        };
        // even tens keep every centre on the 5 nm grid
        widths.push((width + 9) / 10 * 10);
    }
    for device in &subckt.devices {
        if !placed.contains(&device.name.as_str()) {
            return Err(format!("{} is not placed", device.name));
        }
    }

    // x of every column, and the cell width rounded up to whole sites
    let mut x = rows.margin;
    let mut spans = Vec::new();
    for width in &widths {
        spans.push((x, x + width));
        x += width;
    }
    let width = (x + rows.margin + site_width - 1) / site_width * site_width;

    let mut placement = Placement {
        columns: spans.clone(),
        width,
        contacts: vec![Vec::new(); columns.len()],
        gates: Vec::new(),
        rows,
        devices: subckt.devices.clone(),
    };

    for polarity in [Polarity::N, Polarity::P] {
        draw_row(cell, subckt, &rows, columns, &spans, polarity, &mut placement)?;
    }
    Ok(placement)
}

/// Draws one row: a diffusion rectangle for each device, reaching to the
/// middle of its neighbouring nodes, then the gates and contacts.
fn draw_row<'a>(
    cell: &mut Cell,
    subckt: &Subckt,
    rows: &Rows,
    columns: &[Column<'a>],
    spans: &[(i64, i64)],
    polarity: Polarity,
    placement: &mut Placement,
) -> Result<(), String> {
    let node_of = |column: &Column<'a>| -> Option<Node<'a>> {
        match (column, polarity) {
            (Column::Node { n, .. }, Polarity::N) => Some(*n),
            (Column::Node { p, .. }, Polarity::P) => Some(*p),
            _ => None,
        }
    };
    let gate_of = |column: &Column<'a>| -> Option<Gate<'a>> {
        match (column, polarity) {
            (Column::Gate { n, .. }, Polarity::N) => Some(*n),
            (Column::Gate { p, .. }, Polarity::P) => Some(*p),
            _ => None,
        }
    };

    // diffusion height at each gate column
    let mut heights: Vec<Option<(i64, i64)>> = vec![None; columns.len()];
    for (index, column) in columns.iter().enumerate() {
        if let Some(Gate::Device(name)) = gate_of(column) {
            let device = subckt.device(name)?;
            heights[index] = Some(device_width_range(rows, polarity, device.width));
        }
    }
    // a span takes the narrower of its neighbouring devices
    for index in 0..columns.len() {
        if gate_of(&columns[index]) == Some(Gate::Span) {
            let left = (0..index).rev().find_map(|i| heights[i]);
            let right = (index + 1..columns.len()).find_map(|i| heights[i]);
            let range = match (left, right) {
                (Some(a), Some(b)) => (a.0.max(b.0), a.1.min(b.1)),
                (Some(a), None) | (None, Some(a)) => a,
                (None, None) => return Err(format!("column {index}: a span with no device beside it")),
            };
            heights[index] = Some(range);
        }
    }

    // diffusion pieces: from each gate to the middle of its neighbouring nodes
    for (index, column) in columns.iter().enumerate() {
        let Some((y0, y1)) = heights[index] else { continue };
        if !matches!(gate_of(column), Some(Gate::Device(_)) | Some(Gate::Span)) {
            continue;
        }
        let (gx0, gx1) = spans[index];
        let mut left = diffusion_reach(columns, spans, index, -1, &node_of, &gate_of)?;
        let mut right = diffusion_reach(columns, spans, index, 1, &node_of, &gate_of)?;
        if matches!(gate_of(column), Some(Gate::Device(_))) {
            let own = y1 - y0;
            let narrower = |step: isize| -> bool {
                let mut other = index as isize + step;
                // the next gate column in this row, unless the strip ends first
                while other >= 0 && (other as usize) < columns.len() {
                    if let Some((a, b)) = heights[other as usize] {
                        return b - a < own;
                    }
                    if gate_of(&columns[other as usize]).is_some() {
                        return false;
                    }
                    other += step;
                }
                false
            };
            if narrower(-1) {
                left = left.min(gx0 - DIFF_EXTENSION);
            }
            if narrower(1) {
                right = right.max(gx1 + DIFF_EXTENSION);
            }
        }
        cell.rect(Layer::Diff, Rect::new(left.min(gx0), y0, right.max(gx1), y1));
    }

    // gates
    for (index, column) in columns.iter().enumerate() {
        if let Some(Gate::Device(name)) = gate_of(column) {
            let device = subckt.device(name)?;
            let (y0, y1) = heights[index].unwrap();
            let (x0, x1) = spans[index];
            let middle = (x0 + x1) / 2;
            let gate = Rect::new(middle - device.length / 2, y0, middle - device.length / 2 + device.length, y1);
            cell.rect(Layer::Poly, gate.grown_xy(0, POLY_ENDCAP));
            placement.gates.push((name.to_string(), polarity, gate));
        }
    }

    // contacts: a stack of cuts within the narrower neighbouring device
    for (index, column) in columns.iter().enumerate() {
        let Some(node) = node_of(column) else { continue };
        let (x0, x1) = spans[index];
        let neighbour_height = |step: isize| -> Option<(i64, i64)> {
            let gate = index as isize + step;
            if gate < 0 || gate as usize >= columns.len() {
                return None;
            }
            heights[gate as usize]
        };
        let range = |side: Option<(i64, i64)>| side.ok_or_else(|| format!("column {index}: a contact with no device beside it"));
        let left_gate = matches!(index.checked_sub(1).map(|i| gate_of(&columns[i])), Some(Some(Gate::Device(_))));
        let right_gate = matches!(columns.get(index + 1).map(|column| gate_of(column)), Some(Some(Gate::Device(_))));
        match node {
            Node::Contact(net) | Node::One(net) => {
                let single = matches!(node, Node::One(_));
                let (y0, y1) = match (neighbour_height(-1), neighbour_height(1)) {
                    (Some(a), Some(b)) => (a.0.max(b.0), a.1.min(b.1)),
                    (a, b) => range(a.or(b))?,
                };
                let centre = contact_centre(columns, spans, index, &gate_of);
                for cut in stack(cell, centre, y0, y1, polarity, single) {
                    placement.contacts[index].push((polarity, net.to_string(), cut));
                }
            }
            Node::Break(left_net, right_net) => {
                let (ly0, ly1) = range(neighbour_height(-1))?;
                let (ry0, ry1) = range(neighbour_height(1))?;
                let left_centre = x0 + if left_gate { LICON_GATE } else { DIFF_ENCLOSE_LICON } + LICON / 2;
                let right_centre = x1 - if right_gate { LICON_GATE } else { DIFF_ENCLOSE_LICON } - LICON / 2;
                for cut in stack(cell, left_centre, ly0, ly1, polarity, true) {
                    placement.contacts[index].push((polarity, left_net.to_string(), cut));
                }
                for cut in stack(cell, right_centre, ry0, ry1, polarity, true) {
                    placement.contacts[index].push((polarity, right_net.to_string(), cut));
                }
            }
            Node::Plain | Node::Empty => {}
        }
    }
    Ok(())
}

/// How far a device's diffusion reaches towards the node beside it. A node
/// with no device beyond it in this row ends the strip just past its
/// contacts.
fn diffusion_reach<'a>(
    columns: &[Column<'a>],
    spans: &[(i64, i64)],
    gate: usize,
    step: isize,
    node_of: &dyn Fn(&Column<'a>) -> Option<Node<'a>>,
    gate_of: &dyn Fn(&Column<'a>) -> Option<Gate<'a>>,
) -> Result<i64, String> {
    let index = gate as isize + step;
    if index < 0 || index as usize >= columns.len() {
        return Err(format!("column {gate}: a gate at the end of the row"));
    }
    let index = index as usize;
    let (x0, x1) = spans[index];
    let toward_gate_side = |gate_side: bool| if gate_side { LICON_GATE } else { DIFF_ENCLOSE_LICON };
    match node_of(&columns[index]) {
        // a gate or span next door: the diffusion runs on
        None => Ok(if step < 0 { x0 } else { x1 }),
        Some(Node::Contact(_)) | Some(Node::One(_)) | Some(Node::Plain) => {
            let beyond = index as isize + step;
            let is_end = beyond < 0
                || beyond as usize >= columns.len()
                || !matches!(gate_of(&columns[beyond as usize]), Some(Gate::Device(_)) | Some(Gate::Span));
            if !is_end {
                Ok((x0 + x1) / 2)
            } else if matches!(node_of(&columns[index]), Some(Node::Plain)) {
                Ok(if step < 0 { x0 } else { x1 })
            } else {
                // the strip stops just past the contact, however wide the node
                let centre = contact_centre(columns, spans, index, gate_of);
                let reach = LICON / 2 + DIFF_ENCLOSE_LICON;
                Ok(if step < 0 { centre - reach } else { centre + reach })
            }
        }
        Some(Node::Break(_, _)) => {
            // a span beside the break has no gate, so its contact sits nearer the span
            let reach = toward_gate_side(matches!(gate_of(&columns[gate]), Some(Gate::Device(_)))) + LICON + DIFF_ENCLOSE_LICON;
            Ok(if step < 0 { x1 - reach } else { x0 + reach })
        }
        Some(Node::Empty) => Err(format!("column {gate}: a device with no diffusion beside it")),
    }
}

/// Centre line of the contacts of a node column in one row: clear of the
/// gates beside it, and placed by the column's alignment.
fn contact_centre<'a>(columns: &[Column<'a>], spans: &[(i64, i64)], index: usize, gate_of: &dyn Fn(&Column<'a>) -> Option<Gate<'a>>) -> i64 {
    let (x0, x1) = spans[index];
    let is_gate = |other: Option<usize>| matches!(other.and_then(|i| columns.get(i)).and_then(gate_of), Some(Gate::Device(_)));
    let left = x0 + if is_gate(index.checked_sub(1)) { LICON_GATE } else { DIFF_ENCLOSE_LICON };
    let right = x1 - if is_gate(Some(index + 1)) { LICON_GATE } else { DIFF_ENCLOSE_LICON };
    let align = match columns[index] {
        Column::Node { align, .. } => align,
        Column::Gate { .. } => Align::Centre,
    };
    match align {
        Align::Left => left + LICON / 2,
        Align::Centre => (left + right) / 2,
        Align::Right => right - LICON / 2,
    }
}

/// A column of diffusion contacts centred at x, at the kit's pitch, kept 60 nm
/// inside the diffusion at its ends.
fn stack(cell: &mut Cell, x: i64, y0: i64, y1: i64, polarity: Polarity, single: bool) -> Vec<Rect> {
    let usable = (y1 - y0) - 2 * DIFF_ENCLOSE_LICON_ONE;
    let count = if single { 1 } else { ((usable + LICON_SPACE) / (LICON + LICON_SPACE)).max(1) };
    let used = count * LICON + (count - 1) * LICON_SPACE;
    // pMOS cuts hug the top, nMOS cuts the bottom, to leave room for wiring
    let start = match polarity {
        Polarity::N => y0 + DIFF_ENCLOSE_LICON_ONE,
        Polarity::P => y1 - DIFF_ENCLOSE_LICON_ONE - used,
    };
    (0..count)
        .map(|index| {
            let y = start + index * (LICON + LICON_SPACE) + LICON / 2;
            licon(cell, x, y)
        })
        .collect()
}
