use crate::tech::Layer;

/// Axis-aligned box in nm, lower left (x0, y0) to upper right (x1, y1).
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    pub fn centred(x: i64, y: i64, width: i64, height: i64) -> Rect {
        Rect::new(x - width / 2, y - height / 2, x - width / 2 + width, y - height / 2 + height)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn grow(&self, by: i64) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn grow_xy(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }

    /// Interiors overlap (touching edges do not count).
    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    pub fn contains(&self, x: i64, y: i64) -> bool {
        self.x0 <= x && x <= self.x1 && self.y0 <= y && y <= self.y1
    }

    pub fn centre(&self) -> (i64, i64) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn moved(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    /// The four sides of a ring of this outer box and the given width.
    pub fn ring(&self, width: i64) -> [Rect; 4] {
        [
            Rect::new(self.x0, self.y0, self.x1, self.y0 + width),
            Rect::new(self.x0, self.y1 - width, self.x1, self.y1),
            Rect::new(self.x0, self.y0 + width, self.x0 + width, self.y1 - width),
            Rect::new(self.x1 - width, self.y0 + width, self.x1, self.y1 - width),
        ]
    }
}

pub fn bounds<'a>(rects: impl IntoIterator<Item = &'a Rect>) -> Option<Rect> {
    rects.into_iter().fold(None, |acc: Option<Rect>, rect| Some(acc.map_or(*rect, |acc| acc.union(rect))))
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    /// the net the shape carries, where it is a conductor of one
    pub net: Option<String>,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub text: String,
    pub layer: Layer,
    pub x: i64,
    pub y: i64,
}

/// A terminal of a primitive: a metal shape that wires and ports may land on.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub name: String,
    pub layer: Layer,
    pub rect: Rect,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Orientation {
    R0,
    R90,
    R180,
    R270,
    MX,
    MY,
    MXR90,
    MYR90,
}

impl Orientation {
    pub fn parse(text: &str) -> Option<Orientation> {
        Some(match text {
            "R0" => Orientation::R0,
            "R90" => Orientation::R90,
            "R180" => Orientation::R180,
            "R270" => Orientation::R270,
            "MX" => Orientation::MX,
            "MY" => Orientation::MY,
            "MXR90" => Orientation::MXR90,
            "MYR90" => Orientation::MYR90,
            _ => return None,
        })
    }

    pub fn point(&self, x: i64, y: i64) -> (i64, i64) {
        match self {
            Orientation::R0 => (x, y),
            Orientation::R90 => (-y, x),
            Orientation::R180 => (-x, -y),
            Orientation::R270 => (y, -x),
            Orientation::MX => (x, -y),
            Orientation::MY => (-x, y),
            Orientation::MXR90 => (y, x),
            Orientation::MYR90 => (-y, -x),
        }
    }

    pub fn rect(&self, rect: &Rect) -> Rect {
        let (ax, ay) = self.point(rect.x0, rect.y0);
        let (bx, by) = self.point(rect.x1, rect.y1);
        Rect::new(ax, ay, bx, by)
    }
}

/// Orientation about the origin, then a shift that puts the oriented outline's lower left at `origin`.
#[derive(Clone, Copy, Debug)]
pub struct Transform {
    pub orientation: Orientation,
    pub dx: i64,
    pub dy: i64,
}

impl Transform {
    pub fn new(outline: &Rect, orientation: Orientation, origin: (i64, i64)) -> Transform {
        let turned = orientation.rect(outline);
        Transform { orientation, dx: origin.0 - turned.x0, dy: origin.1 - turned.y0 }
    }

    /// No turn and no shift: for a ring, which is drawn in the cell's frame.
    pub fn identity() -> Transform {
        Transform { orientation: Orientation::R0, dx: 0, dy: 0 }
    }

    pub fn rect(&self, rect: &Rect) -> Rect {
        self.orientation.rect(rect).moved(self.dx, self.dy)
    }

    pub fn point(&self, x: i64, y: i64) -> (i64, i64) {
        let (x, y) = self.orientation.point(x, y);
        (x + self.dx, y + self.dy)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn transform_puts_the_outline_at_its_origin() {
        let outline = Rect::new(0, 0, 400, 100);
        for orientation in
            [Orientation::R0, Orientation::R90, Orientation::R180, Orientation::R270, Orientation::MX, Orientation::MY, Orientation::MXR90, Orientation::MYR90]
        {
            let placed = Transform::new(&outline, orientation, (1000, 2000)).rect(&outline);
            assert_eq!((placed.x0, placed.y0), (1000, 2000), "{:?}", orientation);
        }
        let turned = Transform::new(&outline, Orientation::R90, (0, 0)).rect(&outline);
        assert_eq!((turned.width(), turned.height()), (100, 400));
    }

    #[test]
    fn mirror_moves_a_shape_to_the_other_side() {
        let outline = Rect::new(0, 0, 400, 100);
        let shape = Rect::new(0, 0, 10, 10);
        let mirrored = Transform::new(&outline, Orientation::MY, (0, 0)).rect(&shape);
        assert_eq!(mirrored, Rect::new(390, 0, 400, 10));
    }

    #[test]
    fn ring_sides_touch_and_do_not_overlap() {
        let sides = Rect::new(0, 0, 1000, 600).ring(100);
        for (index, one) in sides.iter().enumerate() {
            for other in &sides[index + 1..] {
                assert!(!one.overlaps(other));
            }
        }
        let area: i64 = sides.iter().map(|side| side.width() * side.height()).sum();
        assert_eq!(area, 1000 * 600 - 800 * 400);
    }
}
