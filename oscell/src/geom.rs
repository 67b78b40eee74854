// Integer geometry in nanometres.

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect {
            x0: x0.min(x1),
            y0: y0.min(y1),
            x1: x0.max(x1),
            y1: y0.max(y1),
        }
    }

    pub fn centred(x: i64, y: i64, width: i64, height: i64) -> Rect {
        Rect::new(x - width / 2, y - height / 2, x + width - width / 2, y + height - height / 2)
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

    /// Shared area or edge: the two shapes merge into one polygon.
    pub fn touches(&self, other: &Rect) -> bool {
        self.x0 <= other.x1 && other.x0 <= self.x1 && self.y0 <= other.y1 && other.y0 <= self.y1
    }

    /// Euclidean distance between the two shapes, zero where they touch.
    pub fn distance(&self, other: &Rect) -> f64 {
        let dx = (other.x0 - self.x1).max(self.x0 - other.x1).max(0) as f64;
        let dy = (other.y0 - self.y1).max(self.y0 - other.y1).max(0) as f64;
        (dx * dx + dy * dy).sqrt()
    }

    /// The open region between two separated shapes.
    pub fn gap(&self, other: &Rect) -> Rect {
        let (gx0, gx1) = if other.x0 > self.x1 {
            (self.x1, other.x0)
        } else if self.x0 > other.x1 {
            (other.x1, self.x0)
        } else {
            (self.x0.max(other.x0), self.x1.min(other.x1))
        };
        let (gy0, gy1) = if other.y0 > self.y1 {
            (self.y1, other.y0)
        } else if self.y0 > other.y1 {
            (other.y1, self.y0)
        } else {
            (self.y0.max(other.y0), self.y1.min(other.y1))
        };
        Rect::new(gx0, gy0, gx1, gy1)
    }

    pub fn contains_rect(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    pub fn contains_point(&self, x: i64, y: i64) -> bool {
        self.x0 <= x && x <= self.x1 && self.y0 <= y && y <= self.y1
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }
}

/// Area of the union of rectangles.
pub fn union_area(rects: &[Rect]) -> i64 {
    let mut xs: Vec<i64> = rects.iter().flat_map(|rect| [rect.x0, rect.x1]).collect();
    let mut ys: Vec<i64> = rects.iter().flat_map(|rect| [rect.y0, rect.y1]).collect();
    xs.sort();
    xs.dedup();
    ys.sort();
    ys.dedup();
    let mut area = 0;
    for column in xs.windows(2) {
        for row in ys.windows(2) {
            let (x, y) = ((column[0] + column[1]) / 2, (row[0] + row[1]) / 2);
            if rects.iter().any(|rect| rect.x0 <= x && x < rect.x1 && rect.y0 <= y && y < rect.y1) {
                area += (column[1] - column[0]) * (row[1] - row[0]);
            }
        }
    }
    area
}

/// Micrometres to nanometres, on the 1 nm database grid.
pub fn nm(um: f64) -> i64 {
    (um * 1000.0).round() as i64
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn distance_and_touch() {
        let a = Rect::new(0, 0, 100, 100);
        let b = Rect::new(280, 0, 380, 100);
        assert!(!a.touches(&b));
        assert_eq!(a.distance(&b), 180.0);
        let c = Rect::new(100, 100, 200, 200);
        assert!(a.touches(&c));
        let d = Rect::new(130, 140, 200, 200);
        assert_eq!(a.distance(&d), 50.0);
        assert_eq!(a.gap(&b), Rect::new(100, 0, 280, 100));
        assert_eq!(union_area(&[a, Rect::new(50, 50, 150, 150)]), 17500);
    }
}
