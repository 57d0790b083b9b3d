//! Manhattan areas as sets of rectangles, with union, difference and
//! intersection done on a grid of every edge coordinate.

use crate::Rect;

#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Region {
    rects: Vec<Rect>,
}

impl Region {
    pub fn new() -> Region {
        Region { rects: Vec::new() }
    }

    pub fn from_rects<I: IntoIterator<Item = Rect>>(rects: I) -> Region {
        let rects: Vec<Rect> = rects.into_iter().filter(|rect| !rect.is_empty()).collect();
        Region { rects }.normalized()
    }

    pub fn is_empty(&self) -> bool {
        self.rects.is_empty()
    }

    /// Disjoint rectangles: horizontal runs, merged upwards where they line up.
    pub fn rects(&self) -> &[Rect] {
        &self.rects
    }

    pub fn area(&self) -> i64 {
        self.rects.iter().map(|rect| rect.area()).sum()
    }

    pub fn union(&self, other: &Region) -> Region {
        combine(&[self, other], |inside| inside[0] || inside[1])
    }

    pub fn minus(&self, other: &Region) -> Region {
        combine(&[self, other], |inside| inside[0] && !inside[1])
    }

    pub fn and(&self, other: &Region) -> Region {
        combine(&[self, other], |inside| inside[0] && inside[1])
    }

    pub fn xor(&self, other: &Region) -> Region {
        combine(&[self, other], |inside| inside[0] != inside[1])
    }

    pub fn contains_point(&self, x: i64, y: i64) -> bool {
        self.rects.iter().any(|rect| rect.x0 <= x && x < rect.x1 && rect.y0 <= y && y < rect.y1)
    }

    pub fn bbox(&self) -> Option<Rect> {
        let mut rects = self.rects.iter();
        let first = *rects.next()?;
        Some(rects.fold(first, |acc, rect| acc.hull(rect)))
    }

    fn normalized(&self) -> Region {
        combine(&[self], |inside| inside[0])
    }
}

/// The sorted x and y of every edge of the regions.
pub fn edges(regions: &[&Region]) -> (Vec<i64>, Vec<i64>) {
    let mut xs: Vec<i64> = Vec::new();
    let mut ys: Vec<i64> = Vec::new();
    for region in regions {
        for rect in &region.rects {
            xs.extend([rect.x0, rect.x1]);
            ys.extend([rect.y0, rect.y1]);
        }
    }
    xs.sort_unstable();
    xs.dedup();
    ys.sort_unstable();
    ys.dedup();
    (xs, ys)
}

/// Evaluates `keep` on every cell of the grid that the regions' edges make.
pub fn combine(regions: &[&Region], keep: impl Fn(&[bool]) -> bool) -> Region {
    let (xs, ys) = edges(regions);
    if xs.len() < 2 || ys.len() < 2 {
        return Region::new();
    }

    let columns = xs.len() - 1;
    let rows = ys.len() - 1;
    let maps: Vec<Vec<bool>> = regions.iter().map(|region| paint(region, &xs, &ys)).collect();
    let mut inside = vec![false; regions.len()];
    let mut kept = vec![false; columns * rows];
    for cell in 0..columns * rows {
        for (index, map) in maps.iter().enumerate() {
            inside[index] = map[cell];
        }
        kept[cell] = keep(&inside);
    }
    Region { rects: merge_cells(&kept, &xs, &ys) }
}

fn paint(region: &Region, xs: &[i64], ys: &[i64]) -> Vec<bool> {
    let columns = xs.len() - 1;
    let mut map = vec![false; columns * (ys.len() - 1)];
    for rect in &region.rects {
        let column0 = xs.binary_search(&rect.x0).expect("edge on grid");
        let column1 = xs.binary_search(&rect.x1).expect("edge on grid");
        let row0 = ys.binary_search(&rect.y0).expect("edge on grid");
        let row1 = ys.binary_search(&rect.y1).expect("edge on grid");
        for row in row0..row1 {
            for column in column0..column1 {
                map[row * columns + column] = true;
            }
        }
    }
    map
}

/// Grid cells to rectangles: runs along each row, then runs stacked where a
/// run of the row above has the same ends.
pub fn merge_cells(kept: &[bool], xs: &[i64], ys: &[i64]) -> Vec<Rect> {
    let columns = xs.len() - 1;
    let rows = ys.len() - 1;
    let mut open: Vec<Rect> = Vec::new();
    let mut done: Vec<Rect> = Vec::new();
    for row in 0..rows {
        let mut runs: Vec<(i64, i64)> = Vec::new();
        let mut column = 0;
        while column < columns {
            if kept[row * columns + column] {
                let start = column;
                while column < columns && kept[row * columns + column] {
                    column += 1;
                }
                runs.push((xs[start], xs[column]));
            } else {
                column += 1;
            }
        }
        let mut next_open = Vec::new();
        for (x0, x1) in runs {
            if let Some(position) = open.iter().position(|rect| rect.x0 == x0 && rect.x1 == x1) {
                let mut rect = open.swap_remove(position);
                rect.y1 = ys[row + 1];
                next_open.push(rect);
            } else {
                next_open.push(Rect::new(x0, ys[row], x1, ys[row + 1]));
            }
        }
        done.append(&mut open);
        open = next_open;
    }
    done.append(&mut open);
    done.sort_by_key(|rect| (rect.y0, rect.x0, rect.y1, rect.x1));
    done
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn union_of_overlapping_rects_has_their_area() {
        let region = Region::from_rects([Rect::new(0, 0, 10, 10), Rect::new(5, 5, 15, 15)]);
        assert_eq!(region.area(), 175);
    }

    #[test]
    fn difference_cuts_a_hole() {
        let outer = Region::from_rects([Rect::new(0, 0, 30, 30)]);
        let hole = Region::from_rects([Rect::new(10, 10, 20, 20)]);
        let ring = outer.minus(&hole);
        assert_eq!(ring.area(), 800);
        assert!(!ring.contains_point(15, 15));
        assert!(ring.contains_point(5, 15));
    }

    #[test]
    fn equal_regions_have_an_empty_xor() {
        let one = Region::from_rects([Rect::new(0, 0, 10, 20)]);
        let two = Region::from_rects([Rect::new(0, 0, 10, 10), Rect::new(0, 10, 10, 20)]);
        assert!(one.xor(&two).is_empty());
        assert_eq!(two.rects().len(), 1);
    }

    #[test]
    fn a_moved_rect_leaves_a_nonempty_xor() {
        let one = Region::from_rects([Rect::new(0, 0, 10, 20)]);
        let two = Region::from_rects([Rect::new(5, 0, 15, 20)]);
        assert_eq!(one.xor(&two).area(), 200);
    }
}
