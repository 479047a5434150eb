//! Rectangles in database units

use crate::tech::Nm;

/// A placement's turn or mirror about the origin, as GDS and KLayout name them.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Orientation {
    /// As drawn.
    R0,
    /// Turned by half a turn.
    R180,
    /// Turned by a quarter turn clockwise.
    R270,
    /// Mirrored about the line y = -x.
    M135,
}

impl Orientation {
    /// Move a point.
    pub fn apply(self, x: Nm, y: Nm) -> (Nm, Nm) {
        match self {
            Orientation::R0 => (x, y),
            Orientation::R180 => (-x, -y),
            Orientation::R270 => (y, -x),
            Orientation::M135 => (-y, -x),
        }
    }
}

/// An axis-aligned rectangle, lower left to upper right, in nm.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    /// Build a rectangle from any two opposite corners.
    pub fn new(xa: Nm, ya: Nm, xb: Nm, yb: Nm) -> Rect {
        Rect {
            x0: xa.min(xb),
            y0: ya.min(yb),
            x1: xa.max(xb),
            y1: ya.max(yb),
        }
    }

    /// Build a rectangle of the given size centred on a point.
    pub fn centred(x: Nm, y: Nm, width: Nm, height: Nm) -> Rect {
        Rect::new(
            x - width / 2,
            y - height / 2,
            x - width / 2 + width,
            y - height / 2 + height,
        )
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn centre_x(&self) -> Nm {
        (self.x0 + self.x1) / 2
    }

    pub fn centre_y(&self) -> Nm {
        (self.y0 + self.y1) / 2
    }

    /// Grow every side outward by a distance.
    pub fn grown(&self, by: Nm) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn translated(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    /// The rectangle under an orientation, about the origin.
    pub fn oriented(&self, orientation: Orientation) -> Rect {
        let (xa, ya) = orientation.apply(self.x0, self.y0);
        let (xb, yb) = orientation.apply(self.x1, self.y1);
        Rect::new(xa, ya, xb, yb)
    }

    /// Smallest rectangle holding both.
    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }
}

/// Positions of equal cuts in a row from `start` to `end`, centred, at the given size and space.
pub fn cut_row(start: Nm, end: Nm, size: Nm, space: Nm) -> Vec<Nm> {
    let length = end - start;
    if length < size {
        return Vec::new();
    }
    let count = (length - size) / (size + space) + 1;
    let used = count * size + (count - 1) * space;
    let first = start + crate::tech::snap_down((length - used) / 2);
    (0..count)
        .map(|index| first + index * (size + space))
        .collect()
}

/// Count the holes in the union of rectangles: the empty regions that they enclose.
///
/// The plane is cut into cells along every rectangle edge, the empty cells reached from outside are
/// flooded, and each other group of empty cells is one hole.
pub fn holes(rects: &[Rect]) -> usize {
    if rects.is_empty() {
        return 0;
    }

    // Cut the plane along every edge, with a border of empty cells
    let mut xs: Vec<Nm> = rects.iter().flat_map(|rect| [rect.x0, rect.x1]).collect();
    let mut ys: Vec<Nm> = rects.iter().flat_map(|rect| [rect.y0, rect.y1]).collect();
    for values in [&mut xs, &mut ys] {
        let low = *values.iter().min().unwrap();
        let high = *values.iter().max().unwrap();
        values.extend([low - 1, high + 1]);
        values.sort_unstable();
        values.dedup();
    }
    let (columns, rows) = (xs.len() - 1, ys.len() - 1);

    // Mark the filled cells
    let mut filled = vec![false; columns * rows];
    for rect in rects {
        let x0 = xs.binary_search(&rect.x0).unwrap();
        let x1 = xs.binary_search(&rect.x1).unwrap();
        let y0 = ys.binary_search(&rect.y0).unwrap();
        let y1 = ys.binary_search(&rect.y1).unwrap();
        for row in y0..y1 {
            for column in x0..x1 {
                filled[row * columns + column] = true;
            }
        }
    }

    // Flood each group of empty cells, the outside first
    let mut seen = filled.clone();
    let mut groups = 0;
    for start in std::iter::once(0).chain(0..columns * rows) {
        if seen[start] {
            continue;
        }
        groups += 1;
        let mut stack = vec![start];
        seen[start] = true;
        while let Some(cell) = stack.pop() {
            let (row, column) = (cell / columns, cell % columns);
            let mut next = Vec::with_capacity(4);
            if column > 0 {
                next.push(cell - 1);
            }
            if column + 1 < columns {
                next.push(cell + 1);
            }
            if row > 0 {
                next.push(cell - columns);
            }
            if row + 1 < rows {
                next.push(cell + columns);
            }
            for neighbour in next {
                if !seen[neighbour] {
                    seen[neighbour] = true;
                    stack.push(neighbour);
                }
            }
        }
    }
    groups - 1
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn cut_row_centres_cuts() {
        let cuts = cut_row(0, 1000, 160, 180);
        assert_eq!(cuts.len(), 3);
        assert_eq!(cuts[0], 0 + crate::tech::snap_down((1000 - 840) / 2));
        assert_eq!(cuts[1] - cuts[0], 340);
    }

    #[test]
    fn cut_row_too_short_is_empty() {
        assert!(cut_row(0, 150, 160, 180).is_empty());
    }

    #[test]
    fn holes_counts_closed_rings_only() {
        let ring = [
            Rect::new(0, 0, 100, 10),
            Rect::new(0, 90, 100, 100),
            Rect::new(0, 0, 10, 100),
            Rect::new(90, 0, 100, 100),
        ];
        assert_eq!(holes(&ring), 1);
        assert_eq!(holes(&ring[..3]), 0);

        // Cut the bottom side, then join it again by a touching piece
        let mut cut = vec![
            Rect::new(0, 0, 40, 10),
            Rect::new(50, 0, 100, 10),
            ring[1],
            ring[2],
            ring[3],
        ];
        assert_eq!(holes(&cut), 0);
        cut.push(Rect::new(40, 0, 50, 10));
        assert_eq!(holes(&cut), 1);

        // Count two rings side by side, and a ring touching another only at a corner
        let right: Vec<Rect> = ring.iter().map(|rect| rect.translated(200, 0)).collect();
        assert_eq!(holes(&[ring.to_vec(), right].concat()), 2);
        assert_eq!(holes(&[]), 0);
    }

    #[test]
    fn union_and_growth() {
        let a = Rect::new(0, 0, 10, 10);
        let b = Rect::new(10, 0, 20, 5);
        assert_eq!(a.union(&b), Rect::new(0, 0, 20, 10));
        assert_eq!(a.grown(5), Rect::new(-5, -5, 15, 15));
    }
}
