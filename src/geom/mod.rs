// ------------------------------------------------------------------------------
// geom/mod.rs : integer nanometre units and rectangles
// ------------------------------------------------------------------------------

use std::fmt;

/// Manufacturing grid of sky130A, in nanometres.
pub const GRID: i64 = 5;

/// A length or coordinate in nanometres.
pub type Nm = i64;

pub fn um(value: f64) -> Nm {
    (value * 1000.0).round() as Nm
}

pub fn to_um(value: Nm) -> f64 {
    value as f64 / 1000.0
}

pub fn on_grid(value: Nm) -> bool {
    value % GRID == 0
}

/// Rounds up to the next grid line.
pub fn snap_up(value: Nm) -> Nm {
    let rem = value.rem_euclid(GRID);
    if rem == 0 {
        value
    } else {
        value + GRID - rem
    }
}

/// Rounds down to the previous grid line.
pub fn snap_down(value: Nm) -> Nm {
    value - value.rem_euclid(GRID)
}

#[derive(Clone, Copy, Debug, Default, PartialEq, Eq, Hash)]
pub struct Point {
    pub x: Nm,
    pub y: Nm,
}

impl Point {
    pub fn new(x: Nm, y: Nm) -> Self {
        Point { x, y }
    }
}

/// An axis-aligned rectangle with x0 < x1 and y0 < y1.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(xa: Nm, ya: Nm, xb: Nm, yb: Nm) -> Self {
        Rect {
            x0: xa.min(xb),
            y0: ya.min(yb),
            x1: xa.max(xb),
            y1: ya.max(yb),
        }
    }

    /// A rectangle of the given size centred on a point.
    pub fn centred(cx: Nm, cy: Nm, width: Nm, height: Nm) -> Self {
        Rect::new(cx - width / 2, cy - height / 2, cx - width / 2 + width, cy - height / 2 + height)
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i128 {
        self.width() as i128 * self.height() as i128
    }

    pub fn centre(&self) -> Point {
        Point::new((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn grow(&self, by: Nm) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn grow_xy(&self, bx: Nm, by: Nm) -> Rect {
        Rect::new(self.x0 - bx, self.y0 - by, self.x1 + bx, self.y1 + by)
    }

    pub fn shift(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    /// Overlap with positive area.
    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    /// Overlap or a shared edge.
    pub fn touches(&self, other: &Rect) -> bool {
        self.x0 <= other.x1 && other.x0 <= self.x1 && self.y0 <= other.y1 && other.y0 <= self.y1
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    pub fn contains_point(&self, p: Point) -> bool {
        self.x0 <= p.x && p.x <= self.x1 && self.y0 <= p.y && p.y <= self.y1
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    pub fn on_grid(&self) -> bool {
        on_grid(self.x0) && on_grid(self.y0) && on_grid(self.x1) && on_grid(self.y1)
    }
}

impl fmt::Display for Rect {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(
            f,
            "({:.3}, {:.3}; {:.3}, {:.3}) um",
            to_um(self.x0),
            to_um(self.y0),
            to_um(self.x1),
            to_um(self.y1)
        )
    }
}

/// Bounding box of a set of rectangles.
pub fn bbox<'a>(rects: impl IntoIterator<Item = &'a Rect>) -> Option<Rect> {
    rects.into_iter().fold(None, |acc: Option<Rect>, r| match acc {
        None => Some(*r),
        Some(b) => Some(b.union(r)),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn snapping() {
        assert_eq!(snap_up(141), 145);
        assert_eq!(snap_up(140), 140);
        assert_eq!(snap_down(144), 140);
        assert_eq!(snap_down(-1), -5);
        assert_eq!(um(0.14), 140);
    }

    #[test]
    fn rect_relations() {
        let a = Rect::new(0, 0, 100, 100);
        let b = Rect::new(100, 0, 200, 100);
        assert!(!a.overlaps(&b));
        assert!(a.touches(&b));
        assert_eq!(a.union(&b), Rect::new(0, 0, 200, 100));
        assert!(Rect::new(0, 0, 300, 300).contains(&a));
        assert_eq!(Rect::centred(0, 0, 170, 170), Rect::new(-85, -85, 85, 85));
    }
}
