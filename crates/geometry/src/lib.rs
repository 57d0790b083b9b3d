//! Layout of one standard cell in integer nanometres on SKY130 layers.
//!
//! A cell holds rectangles and Manhattan polygons on the kit's drawing
//! layers, its pins, and its outline. The writers turn the same cell into GDS,
//! Magic .mag text and a LEF abstract, so that Magic's own GDS of the .mag can
//! be compared layer by layer with ours.

pub mod gds;
pub mod layers;
pub mod lef;
pub mod mag;
pub mod region;

pub use layers::Layer;
pub use region::Region;

use std::fmt;

/// Magic's internal unit for sky130A at `magscale 1 2`.
pub const GRID_NM: i64 = 5;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    /// Corners in any order.
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    /// A rectangle of the given size centred on (x, y).
    pub fn centred(x: i64, y: i64, width: i64, height: i64) -> Rect {
        Rect::new(x - width / 2, y - height / 2, x - width / 2 + width, y - height / 2 + height)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }

    pub fn is_empty(&self) -> bool {
        self.x1 <= self.x0 || self.y1 <= self.y0
    }

    pub fn centre(&self) -> (i64, i64) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn grown(&self, by: i64) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    /// Grown by `dx` left and right and `dy` below and above.
    pub fn grown_xy(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn hull(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }

    pub fn translated(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    pub fn on_grid(&self) -> bool {
        [self.x0, self.y0, self.x1, self.y1].iter().all(|value| value % GRID_NM == 0)
    }
}

impl fmt::Display for Rect {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(
            f,
            "({:.3}, {:.3}) to ({:.3}, {:.3}) um",
            self.x0 as f64 / 1000.0,
            self.y0 as f64 / 1000.0,
            self.x1 as f64 / 1000.0,
            self.y1 as f64 / 1000.0
        )
    }
}

/// A closed Manhattan polygon, its points in order without repeating the first.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Polygon {
    pub points: Vec<(i64, i64)>,
}

impl Polygon {
    pub fn new(points: Vec<(i64, i64)>) -> Result<Polygon, Error> {
        if points.len() < 4 || points.len() % 2 != 0 {
            return Err(Error::new(format!("a Manhattan polygon needs an even number of at least 4 points, got {}", points.len())));
        }
        for index in 0..points.len() {
            let (ax, ay) = points[index];
            let (bx, by) = points[(index + 1) % points.len()];
            if ax != bx && ay != by {
                return Err(Error::new(format!("polygon edge ({ax}, {ay}) to ({bx}, {by}) is not Manhattan")));
            }
        }
        Ok(Polygon { points })
    }

    /// The area inside, as rectangles, by the even-odd rule on the grid of its edges.
    pub fn to_region(&self) -> Region {
        let mut xs: Vec<i64> = self.points.iter().map(|point| point.0).collect();
        let mut ys: Vec<i64> = self.points.iter().map(|point| point.1).collect();
        xs.sort_unstable();
        xs.dedup();
        ys.sort_unstable();
        ys.dedup();
        let mut rects = Vec::new();
        for row in 0..ys.len().saturating_sub(1) {
            for column in 0..xs.len().saturating_sub(1) {
                let x = (xs[column] + xs[column + 1]) as f64 / 2.0;
                let y = (ys[row] + ys[row + 1]) as f64 / 2.0;
                if self.contains(x, y) {
                    rects.push(Rect::new(xs[column], ys[row], xs[column + 1], ys[row + 1]));
                }
            }
        }
        Region::from_rects(rects)
    }

    fn contains(&self, x: f64, y: f64) -> bool {
        let mut inside = false;
        for index in 0..self.points.len() {
            let (ax, ay) = self.points[index];
            let (bx, by) = self.points[(index + 1) % self.points.len()];
            if ax == bx {
                let (low, high) = (ay.min(by) as f64, ay.max(by) as f64);
                if (ax as f64) > x && low < y && y < high {
                    inside = !inside;
                }
            }
        }
        inside
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Shape {
    Rect(Rect),
    Polygon(Polygon),
}

impl Shape {
    pub fn to_region(&self) -> Region {
        match self {
            Shape::Rect(rect) => Region::from_rects([*rect]),
            Shape::Polygon(polygon) => polygon.to_region(),
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PinUse {
    Signal,
    Power,
    Ground,
}

/// Where a pin's label sits: on a metal, or on a well that has no LEF layer.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PinLayer {
    Li1,
    Met1,
    Nwell,
    Pwell,
}

/// A port of the cell. `label` is the rectangle that carries the pin and text
/// in GDS and the port label in Magic; `shapes` is the metal that the LEF
/// gives as the pin's port.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub name: String,
    pub layer: PinLayer,
    pub direction: Direction,
    pub pin_use: PinUse,
    pub label: Rect,
    pub shapes: Vec<Rect>,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Cell {
    pub name: String,
    pub width: i64,
    pub height: i64,
    pub shapes: Vec<(Layer, Shape)>,
    /// Ports in the schematic's order, which numbers the Magic ports.
    pub pins: Vec<Pin>,
}

impl Cell {
    pub fn new(name: &str, width: i64, height: i64) -> Cell {
        Cell { name: name.to_string(), width, height, shapes: Vec::new(), pins: Vec::new() }
    }

    pub fn outline(&self) -> Rect {
        Rect::new(0, 0, self.width, self.height)
    }

    pub fn rect(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push((layer, Shape::Rect(rect)));
    }

    pub fn polygon(&mut self, layer: Layer, polygon: Polygon) {
        self.shapes.push((layer, Shape::Polygon(polygon)));
    }

    pub fn region(&self, layer: Layer) -> Region {
        let mut region = Region::new();
        for (shape_layer, shape) in &self.shapes {
            if *shape_layer == layer {
                region = region.union(&shape.to_region());
            }
        }
        region
    }

    /// Every coordinate must sit on Magic's 5 nm grid, or the .mag would round it.
    pub fn check_grid(&self) -> Result<(), Error> {
        for (layer, shape) in &self.shapes {
            let off_grid = match shape {
                Shape::Rect(rect) => !rect.on_grid(),
                Shape::Polygon(polygon) => polygon.points.iter().any(|(x, y)| x % GRID_NM != 0 || y % GRID_NM != 0),
            };
            if off_grid {
                return Err(Error::new(format!("{}: a {layer} shape is off the {GRID_NM} nm grid", self.name)));
            }
        }
        for pin in &self.pins {
            if !pin.label.on_grid() || pin.shapes.iter().any(|rect| !rect.on_grid()) {
                return Err(Error::new(format!("{}: pin {} is off the {GRID_NM} nm grid", self.name, pin.name)));
            }
        }
        if self.width % GRID_NM != 0 || self.height % GRID_NM != 0 {
            return Err(Error::new(format!("{}: outline is off the {GRID_NM} nm grid", self.name)));
        }
        Ok(())
    }
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Error {
    pub message: String,
}

impl Error {
    pub fn new(message: impl Into<String>) -> Error {
        Error { message: message.into() }
    }
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.message)
    }
}

impl std::error::Error for Error {}

/// Nanometres as microns with three decimals, as LEF and reports write them.
pub fn microns(nm: i64) -> String {
    let sign = if nm < 0 { "-" } else { "" };
    let magnitude = nm.abs();
    format!("{sign}{}.{:03}", magnitude / 1000, magnitude % 1000)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn l_shaped_polygon_has_its_area() {
        let polygon = Polygon::new(vec![(0, 0), (20, 0), (20, 10), (10, 10), (10, 20), (0, 20)]).unwrap();
        assert_eq!(polygon.to_region().area(), 300);
    }

    #[test]
    fn diagonal_polygon_edge_is_refused() {
        assert!(Polygon::new(vec![(0, 0), (10, 10), (10, 0), (0, 10)]).is_err());
    }

    #[test]
    fn off_grid_shape_is_refused() {
        let mut cell = Cell::new("ab_test", 480, 3330);
        cell.rect(Layer::Li1, Rect::new(0, 0, 171, 170));
        assert!(cell.check_grid().is_err());
    }

    #[test]
    fn microns_keep_three_decimals() {
        assert_eq!(microns(3330), "3.330");
        assert_eq!(microns(-245), "-0.245");
        assert_eq!(microns(85), "0.085");
    }
}
