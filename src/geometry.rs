//! Rectangles in database units

use crate::tech::Nm;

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
    fn union_and_growth() {
        let a = Rect::new(0, 0, 10, 10);
        let b = Rect::new(10, 0, 20, 5);
        assert_eq!(a.union(&b), Rect::new(0, 0, 20, 10));
        assert_eq!(a.grown(5), Rect::new(-5, -5, 15, 15));
    }
}
