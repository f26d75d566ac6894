//! The primitives. Each kind lives in a file of its own with its parameters, its size checks and its drawing,
//! and returns its shapes, its pins (taken from what it draws) and its netlist elements.

pub mod isolated_nmos;
pub mod isolation_ring;
pub mod mim_bank;
pub mod mos_array;
pub mod pair;
pub mod ring;
pub mod strip;
pub mod substrate_ring;

use crate::geom::{bounds, Pin, Rect, Shape};
use crate::netlist::Value;
use crate::tech::*;

pub use isolated_nmos::IsolatedNmos;
pub use isolation_ring::IsolationRing;
pub use mim_bank::MimBank;
pub use mos_array::MosArray;
pub use pair::{Arrangement, Letter, Pair};
pub use strip::{Connection, Strip, RHIGH, RPPD};
pub use substrate_ring::SubstrateRing;

/// A drawn primitive with its outline. A placed primitive is drawn in its own frame with the outline's lower
/// left at the origin; a ring is drawn in the cell's frame, around what it encloses.
#[derive(Clone, Debug)]
pub struct Drawn {
    pub outline: Rect,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    pub devices: Vec<Element>,
}

/// A netlist element whose terminals name pins of the primitive: a kit model with named parameters.
#[derive(Clone, Debug, PartialEq)]
pub struct Element {
    pub suffix: String,
    pub model: &'static str,
    pub terminals: Vec<String>,
    pub params: Vec<(&'static str, Value)>,
}

/// A size that a primitive refuses, with the key of the placement file that gave it.
#[derive(Clone, Debug, PartialEq)]
pub struct SizeError {
    pub key: &'static str,
    pub message: String,
}

impl SizeError {
    pub fn new(key: &'static str, message: impl Into<String>) -> SizeError {
        SizeError { key, message: message.into() }
    }
}

/// The parameters of one primitive of a placement file.
#[derive(Clone, Debug)]
pub enum Params {
    MosArray(MosArray),
    IsolatedNmos(IsolatedNmos),
    SubstrateRing(SubstrateRing),
    IsolationRing(IsolationRing),
    Pair(Pair),
    Strip(Strip),
    MimBank(MimBank),
}

/// The kinds that a placement file names, with their pins.
pub const KINDS: [(&str, &[&str]); 9] = [
    ("mos_array", &mos_array::PINS),
    ("isolated_nmos", &isolated_nmos::PINS),
    ("substrate_ring", &ring::PINS),
    ("isolation_ring", &ring::PINS),
    ("pair", &pair::PAIR_PINS),
    ("mirror", &pair::MIRROR_PINS),
    ("rppd_strip", &strip::PINS),
    ("rhigh_strip", &strip::PINS),
    ("cmim_bank", &mim_bank::PINS),
];

pub fn pins_of(kind: &str) -> Option<&'static [&'static str]> {
    KINDS.iter().find(|(name, _)| *name == kind).map(|(_, pins)| *pins)
}

impl Params {
    pub fn kind(&self) -> &'static str {
        match self {
            Params::MosArray(_) => "mos_array",
            Params::IsolatedNmos(_) => "isolated_nmos",
            Params::SubstrateRing(_) => "substrate_ring",
            Params::IsolationRing(_) => "isolation_ring",
            Params::Pair(pair) => pair.kind(),
            Params::Strip(strip) => strip.kind(),
            Params::MimBank(_) => "cmim_bank",
        }
    }

    pub fn pins(&self) -> &'static [&'static str] {
        pins_of(self.kind()).expect("every kind has pins")
    }

    /// The primitive's own size checks; a ring has no sizes.
    pub fn check(&self) -> Result<(), SizeError> {
        match self {
            Params::MosArray(array) => array.check(),
            Params::IsolatedNmos(array) => array.check(),
            Params::Pair(pair) => pair.check(),
            Params::Strip(strip) => strip.check(),
            Params::MimBank(bank) => bank.check(),
            _ => Ok(()),
        }
    }

    /// The primitives that a ring is drawn around; none for a placed primitive.
    pub fn around(&self) -> &[String] {
        match self {
            Params::SubstrateRing(ring) => &ring.around,
            Params::IsolationRing(ring) => &ring.around,
            _ => &[],
        }
    }

    /// Draws a placed primitive in its own frame; a ring is drawn by `draw_around`.
    pub fn draw(&self) -> Option<Drawn> {
        match self {
            Params::MosArray(array) => Some(array.draw()),
            Params::IsolatedNmos(array) => Some(array.draw()),
            Params::Pair(pair) => Some(pair.draw()),
            Params::Strip(strip) => Some(strip.draw()),
            Params::MimBank(bank) => Some(bank.draw()),
            _ => None,
        }
    }

    /// Draws a ring in the cell's frame around the shapes of the primitives it encloses.
    pub fn draw_around(&self, enclosed: &[Shape]) -> Option<Drawn> {
        match self {
            Params::SubstrateRing(ring) => Some(ring.draw(enclosed)),
            Params::IsolationRing(ring) => Some(ring.draw(enclosed)),
            _ => None,
        }
    }
}

pub(crate) struct Builder {
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
}

impl Builder {
    pub fn new() -> Builder {
        Builder { shapes: Vec::new(), pins: Vec::new() }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect, net: Option<&str>) {
        self.shapes.push(Shape { layer, rect, net: net.map(str::to_string) });
    }

    pub fn metal(&mut self, layer: Layer, rect: Rect, net: &str) {
        self.add(layer, rect, Some(net));
    }

    pub fn pin(&mut self, name: &str, layer: Layer, rect: Rect) {
        self.pins.push(Pin { name: name.to_string(), layer, rect });
    }

    /// Squares of `size` along the long axis of `rect`, `space` apart, centred, at least `margin` from its ends.
    pub fn cuts(&mut self, layer: Layer, rect: Rect, size: i64, space: i64, margin: i64) -> usize {
        let along_x = rect.width() >= rect.height();
        let (length, across) = if along_x { (rect.width(), rect.height()) } else { (rect.height(), rect.width()) };
        let usable = length - 2 * margin;
        if usable < size || across < size {
            return 0;
        }
        let count = (usable - size) / (size + space) + 1;
        let span = count * size + (count - 1) * space;
        let start = (length - span) / 2 / GRID * GRID;
        let side = (across - size) / 2 / GRID * GRID;
        for index in 0..count {
            let offset = start + index * (size + space);
            let cut = if along_x {
                Rect::new(rect.x0 + offset, rect.y0 + side, rect.x0 + offset + size, rect.y0 + side + size)
            } else {
                Rect::new(rect.x0 + side, rect.y0 + offset, rect.x0 + side + size, rect.y0 + offset + size)
            };
            self.add(layer, cut, None);
        }
        count as usize
    }

    /// Squares of `size`, `space` apart, in rows and columns centred in `rect`, at least `margin` inside it.
    pub fn cut_array(&mut self, layer: Layer, rect: Rect, size: i64, space: i64, margin: i64) -> usize {
        let inner = rect.grow(-margin);
        if inner.width() < size || inner.height() < size {
            return 0;
        }
        let pitch = size + space;
        let (columns, rows) = ((inner.width() - size) / pitch + 1, (inner.height() - size) / pitch + 1);
        let x0 = inner.x0 + (inner.width() - (columns * pitch - space)) / 2 / GRID * GRID;
        let y0 = inner.y0 + (inner.height() - (rows * pitch - space)) / 2 / GRID * GRID;
        for column in 0..columns {
            for row in 0..rows {
                let (x, y) = (x0 + column * pitch, y0 + row * pitch);
                self.add(layer, Rect::new(x, y, x + size, y + size), None);
            }
        }
        (columns * rows) as usize
    }

    pub fn ring_layer(&mut self, layer: Layer, outer: Rect, width: i64) {
        for side in outer.ring(width) {
            self.add(layer, side, None);
        }
    }
}

pub(crate) fn snap_out(rect: Rect) -> Rect {
    Rect::new(-snap_up(-rect.x0), -snap_up(-rect.y0), snap_up(rect.x1), snap_up(rect.y1))
}

/// A placed primitive: its shapes moved so that the outline, `margin` beyond them, starts at the origin.
pub(crate) fn finish(mut builder: Builder, devices: Vec<Element>, margin: i64) -> Drawn {
    let extent = bounds(builder.shapes.iter().map(|shape| &shape.rect)).expect("a primitive draws shapes").grow(margin);
    let (dx, dy) = (-extent.x0, -extent.y0);
    for shape in &mut builder.shapes {
        shape.rect = shape.rect.moved(dx, dy);
    }
    for pin in &mut builder.pins {
        pin.rect = pin.rect.moved(dx, dy);
    }
    Drawn { outline: extent.moved(dx, dy), shapes: builder.shapes, pins: builder.pins, devices }
}

/// A ring in the cell's frame: its outline lies `margin` beyond its shapes.
pub(crate) fn finish_in_place(builder: Builder, margin: i64) -> Drawn {
    let outline = bounds(builder.shapes.iter().map(|shape| &shape.rect)).expect("a ring draws shapes").grow(margin);
    Drawn { outline, shapes: builder.shapes, pins: builder.pins, devices: Vec::new() }
}
