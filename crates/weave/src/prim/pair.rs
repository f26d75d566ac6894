//! `pair` and `mirror`: two devices of one kind in rows of units, each unit two fingers about a drain of its own,
//! with shared sources, dummies at both ends of every row and the body ring of mos_array.
//!
//! A row carries device A's gate strap and drain bus on one side and device B's on the other, so the row turned
//! by half a turn maps the wiring of A onto that of B. Two rows are one row and its half-turn, with the inner
//! sides meeting in the middle; the outer sides are joined by bars at the left and right.

use super::mos_array::{contacted, finger, hole_around, implant_of, in_kit_range, share, strip_span, Core, INNER_COLUMN, STRIP};
use super::ring::{ring, RingKind};
use super::{finish, Builder, Drawn, Element, SizeError};
use crate::geom::{bounds, Pin, Rect, Shape};
use crate::tech::*;

pub const PAIR_PINS: [&str; 6] = ["da", "db", "ga", "gb", "s", "b"];
pub const MIRROR_PINS: [&str; 4] = ["g", "d", "s", "b"];

/// Width of a drain bus and of the side bars.
const BUS: i64 = 400;
const SIDE_BAR: i64 = 300;
/// Width of the gate link between the two rows' inner straps.
const LINK: i64 = 300;
/// Width of the Metal3 straps between the two rows' source buses.
const SOURCE_STRAP: i64 = 600;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Letter {
    A,
    B,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Arrangement {
    Interdigitated,
    CommonCentroid,
}

#[derive(Clone, Debug)]
pub struct Pair {
    pub device: &'static Device,
    pub finger_width: i64,
    pub length: i64,
    pub dummies: i64,
    pub arrangement: Arrangement,
    /// a letter per unit, one row or two
    pub rows: Vec<Vec<Letter>>,
    /// a mirror: A is the diode-connected reference, B the output, the gates common
    pub mirror: bool,
}

fn count(rows: &[Vec<Letter>], letter: Letter) -> usize {
    rows.iter().flatten().filter(|&&one| one == letter).count()
}

fn written(row: &[Letter]) -> String {
    row.iter().map(|letter| if *letter == Letter::A { 'A' } else { 'B' }).collect()
}

impl Pair {
    pub fn kind(&self) -> &'static str {
        if self.mirror {
            "mirror"
        } else {
            "pair"
        }
    }

    /// Fingers of one device over all rows.
    pub fn fingers(&self, letter: Letter) -> i64 {
        2 * count(&self.rows, letter) as i64
    }

    pub fn check(&self) -> Result<(), SizeError> {
        let device = self.device;
        in_kit_range("finger_width", self.finger_width, device.finger_width)?;
        in_kit_range("length", self.length, device.length)?;
        contacted(self.finger_width)?;
        // every cut is centred exactly only on a 10 nm grid, and the half-turn must map each one onto another
        for (key, value) in [("finger_width", self.finger_width), ("length", self.length)] {
            if value % (2 * GRID) != 0 {
                return Err(SizeError::new(key, format!("{} {} um is off the 10 nm grid that keeps a {} symmetric", key, um(value), self.kind())));
            }
        }
        if !(1..=4).contains(&self.dummies) {
            return Err(SizeError::new("dummies", format!("dummies {} is outside 1 to 4 a side", self.dummies)));
        }
        self.check_pattern()?;
        for letter in [Letter::A, Letter::B] {
            let fingers = self.fingers(letter);
            if fingers as u32 > device.fingers.1 {
                return Err(SizeError::new("pattern", format!("device {:?} has {} fingers, above the kit's {}", letter, fingers, device.fingers.1)));
            }
        }
        Ok(())
    }

    fn check_pattern(&self) -> Result<(), SizeError> {
        let rows = &self.rows;
        if rows.is_empty() || rows.iter().any(|row| row.is_empty()) {
            return Err(SizeError::new("pattern", "a pattern needs one row of units at least, and no empty row"));
        }
        let (a, b) = (count(rows, Letter::A), count(rows, Letter::B));
        if a == 0 || b == 0 {
            return Err(SizeError::new("pattern", format!("the pattern places {} units of A and {} of B: both devices need units", a, b)));
        }
        if !self.mirror && a != b {
            return Err(SizeError::new("pattern", format!("unequal unit counts: A has {} units and B {}, and a pair's devices are equal", a, b)));
        }
        match self.arrangement {
            Arrangement::Interdigitated => {
                let [row] = rows.as_slice() else {
                    return Err(SizeError::new("pattern", format!("an interdigitated pattern is one row, not {}", rows.len())));
                };
                // alternating units of equal count read backwards as the same row with A and B exchanged
                if row.windows(2).any(|pair| pair[0] == pair[1]) {
                    return Err(SizeError::new("pattern", format!("{} is not interdigitated: A and B units must alternate, as ABAB do", written(row))));
                }
            }
            Arrangement::CommonCentroid => {
                let [first, second] = rows.as_slice() else {
                    return Err(SizeError::new(
                        "pattern",
                        format!("a common-centroid pattern is two rows, the second the first turned by half a turn, not {} row(s)", rows.len()),
                    ));
                };
                if first.len() != second.len() || first.iter().rev().ne(second.iter()) {
                    return Err(SizeError::new(
                        "pattern",
                        format!(
                            "{} over {} is not symmetric: the second row must be the first read backwards ({}), so that each device maps onto itself under a half-turn",
                            written(first),
                            written(second),
                            written(&first.iter().rev().copied().collect::<Vec<_>>())
                        ),
                    ));
                }
            }
        }
        Ok(())
    }

    fn gates(&self) -> i64 {
        2 * self.rows[0].len() as i64 + 2 * self.dummies
    }

    fn pitch(&self) -> i64 {
        self.length + INNER_COLUMN
    }

    fn column(&self, index: i64) -> i64 {
        index * self.pitch()
    }

    /// Left edge of gate `index`.
    fn gate_x(&self, index: i64) -> i64 {
        self.column(index) + INNER_COLUMN / 2
    }

    fn cut_x(&self, index: i64) -> i64 {
        self.gate_x(index) + (self.length - CNT_A.nm).div_euclid(2 * GRID) * GRID
    }

    /// Heights above the row of a side's parts: the dummy ties, the gate contacts, the gate bar and the bus.
    fn heights(&self) -> Heights {
        let w = self.finger_width;
        let tie_cut = w + CNT_E.nm;
        let tie_top = tie_cut + CNT_A.nm + M1_C1.nm;
        // M1.e: the tie plate runs more than 1 um along the bar on long fingers
        let gate_cut = tie_top + M1_E.nm + M1_C1.nm;
        let bar = (gate_cut - M1_C1.nm, gate_cut + CNT_A.nm + M1_C1.nm);
        let bus = (bar.1 + MN_B.nm, bar.1 + MN_B.nm + BUS);
        Heights { tie_cut, tie_top, gate_cut, bar, bus }
    }

    pub fn draw(&self) -> Drawn {
        let mut builder = self.draw_row(&self.rows[0]);
        let width = self.column(self.gates());
        let heights = self.heights();
        if self.rows.len() == 2 {
            // the second row is the first turned about the middle of the inner bus, so both rows' inner buses
            // fall on one another
            let twice_y = 2 * self.finger_width - (heights.bus.0 + heights.bus.1);
            let row = Builder { shapes: builder.shapes.clone(), pins: builder.pins.clone() };
            add_turned(&mut builder, row, width, twice_y);
            self.join_rows(&mut builder, width, twice_y);
        }

        let of = |layers: &[Layer]| {
            bounds(builder.shapes.iter().filter(|shape| layers.contains(&shape.layer)).map(|shape| &shape.rect)).expect("a row draws every layer")
        };
        let core = Core { active: of(&[ACTIV]), poly: of(&[GATPOLY]), metal: of(&[METAL1, METAL2, METAL3]) };
        let hole = hole_around(&core, self.device.polarity);
        match self.device.polarity {
            Polarity::N => {
                ring(&mut builder, hole, RingKind::PTie, "b");
                finish(builder, self.elements(), OUTLINE_MARGIN_SUBSTRATE.nm)
            }
            Polarity::P => {
                let outer = ring(&mut builder, hole, RingKind::NTie, "b");
                builder.add(PSD, implant_of(&core), None);
                builder.add(NWELL, outer.grow(NW_E.nm.max(NW_C.nm)), None);
                finish(builder, self.elements(), OUTLINE_MARGIN_NWELL.nm)
            }
        }
    }

    /// The nets of a side: the gate pin of its strapped fingers and the drain pin of its bus.
    fn roles(&self, top: bool) -> Side {
        match (self.mirror, top) {
            (false, true) => Side { strapped: vec![Letter::A], gate: "ga", drained: Letter::A, drain: "da", diode: false },
            (false, false) => Side { strapped: vec![Letter::B], gate: "gb", drained: Letter::B, drain: "db", diode: false },
            (true, true) => Side { strapped: vec![Letter::A, Letter::B], gate: "g", drained: Letter::A, drain: "g", diode: true },
            (true, false) => Side { strapped: vec![], gate: "g", drained: Letter::B, drain: "d", diode: false },
        }
    }

    /// One row in its own frame, the Activ from 0 to the finger width.
    fn draw_row(&self, row: &[Letter]) -> Builder {
        let mut builder = Builder::new();
        let w = self.finger_width;
        let gates = self.gates();
        let width = self.column(gates);

        builder.add(ACTIV, Rect::new(-CNT_A.nm / 2 - CNT_C.nm, 0, width + CNT_A.nm / 2 + CNT_C.nm, w), None);

        // diffusion columns; sources go up to Metal3 over the row
        let strip_y = strip_span(w);
        let (_, _, _, via2_end) = via_rules(2);
        for index in 0..=gates {
            let x = self.column(index);
            let strip = Rect::new(x - STRIP / 2, strip_y.0, x + STRIP / 2, strip_y.1);
            builder.cuts(CONT, Rect::new(x - CNT_A.nm / 2, 0, x + CNT_A.nm / 2, w), CNT_A.nm, CNT_B.nm, CNT_C.nm);
            builder.cuts(VIA1, strip, V1_A.nm, V1_B.nm, V1_C1.nm);
            match self.drain_of(row, index) {
                Some(letter) => {
                    let net = if letter == Letter::A { self.roles(true).drain } else { self.roles(false).drain };
                    builder.metal(METAL1, strip, net);
                }
                None => {
                    builder.metal(METAL1, strip, "s");
                    builder.metal(METAL2, strip, "s");
                    builder.cuts(VIA2, strip, VN_A.nm, VN_B.nm, via2_end.nm);
                }
            }
        }
        let source_bus = Rect::new(-STRIP / 2, strip_y.0, width + STRIP / 2, strip_y.1);
        builder.metal(METAL3, source_bus, "s");
        builder.pin("s", METAL3, source_bus);

        // each side drawn as the top side, the lower one for the row read backwards and then turned
        self.draw_side(&mut builder, row, &self.roles(true));
        let mut lower = Builder::new();
        let backwards: Vec<Letter> = row.iter().rev().copied().collect();
        self.draw_side(&mut lower, &backwards, &self.roles(false));
        add_turned(&mut builder, lower, width, w);
        builder
    }

    /// The unit whose drain lies on diffusion column `index`, if any.
    fn drain_of(&self, row: &[Letter], index: i64) -> Option<Letter> {
        let offset = index - self.dummies;
        if offset > 0 && offset % 2 == 1 && offset < 2 * row.len() as i64 {
            Some(row[(offset / 2) as usize])
        } else {
            None
        }
    }

    /// The unit of gate `index`, or None for a dummy.
    fn unit_of(&self, row: &[Letter], index: i64) -> Option<Letter> {
        let offset = index - self.dummies;
        (offset >= 0 && offset < 2 * row.len() as i64).then(|| row[(offset / 2) as usize])
    }

    /// The top side of a row: the left dummies tied to the source, the strap of its fingers, and its drain bus.
    fn draw_side(&self, builder: &mut Builder, row: &[Letter], side: &Side) {
        let length = self.length;
        let heights = self.heights();
        let gates = self.gates();

        // left dummies, each with a poly pad and contact, on a Metal1 plate with the end source columns
        for index in 0..self.dummies {
            let x0 = self.gate_x(index);
            let cut = Rect::new(self.cut_x(index), heights.tie_cut, self.cut_x(index) + CNT_A.nm, heights.tie_cut + CNT_A.nm);
            // the finger keeps its full length past the pad, which is narrower than a long gate (Gat.c)
            builder.add(GATPOLY, Rect::new(x0, -GAT_C.nm, x0 + length, heights.tie_cut + CNT_A.nm + CNT_D.nm), None);
            builder.add(GATPOLY, cut.grow(CNT_D.nm), None);
            builder.add(CONT, cut, None);
        }
        let (strip_bottom, _) = strip_span(self.finger_width);
        let plate = Rect::new(-STRIP / 2, strip_bottom, self.column(self.dummies) + STRIP / 2, heights.tie_top);
        builder.metal(METAL1, plate, "s");

        // strap of this side's fingers; the bar runs over every finger of the row
        let mut cuts = Vec::new();
        let mut every = Vec::new();
        for index in 0..gates {
            let Some(letter) = self.unit_of(row, index) else { continue };
            let cut = Rect::new(self.cut_x(index), heights.gate_cut, self.cut_x(index) + CNT_A.nm, heights.gate_cut + CNT_A.nm);
            every.push(cut);
            if side.strapped.contains(&letter) {
                let x0 = self.gate_x(index);
                builder.add(GATPOLY, Rect::new(x0, -GAT_C.nm, x0 + length, heights.gate_cut), None);
                builder.add(CONT, cut, None);
                cuts.push(cut);
            }
        }
        let bar = bounds(&every).expect("a row has fingers").grow(M1_C1.nm);
        if !cuts.is_empty() {
            builder.add(GATPOLY, bounds(&cuts).expect("a strap has cuts").grow(CNT_D.nm), None);
            builder.metal(METAL1, bar, side.gate);
            builder.pin(side.gate, METAL1, bar);
        }

        // drain stubs on Metal2 to the bus, or for a diode onto the gate bar
        let top = if side.diode { heights.bar.1 } else { heights.bus.1 };
        let mut stubs = Vec::new();
        for index in 0..=gates {
            if self.drain_of(row, index) == Some(side.drained) {
                let x = self.column(index);
                let stub = Rect::new(x - STRIP / 2, strip_bottom, x + STRIP / 2, top);
                builder.metal(METAL2, stub, side.drain);
                stubs.push(stub);
            }
        }
        let span = bounds(&stubs).expect("a device has a drain in every row");
        let bus = if side.diode {
            builder.cuts(VIA1, bar, V1_A.nm, V1_B.nm, V1_C1.nm);
            bar
        } else {
            Rect::new(span.x0, heights.bus.0, span.x1, heights.bus.1)
        };
        builder.metal(METAL2, bus, side.drain);
        builder.pin(side.drain, METAL2, bus);
    }

    /// Bars that join the two rows: the inner gate straps at the middle, the outer gate bars and drain buses at
    /// the left and right.
    fn join_rows(&self, builder: &mut Builder, width: i64, twice_y: i64) {
        let heights = self.heights();
        let w = self.finger_width;
        let inner = self.roles(false);
        let outer = self.roles(true);

        if !inner.strapped.is_empty() {
            let upper = (w - heights.bar.1, w - heights.bar.0);
            let link = Rect::new(width / 2 - LINK / 2, twice_y - upper.1, width / 2 + LINK / 2, upper.1);
            builder.metal(METAL1, link, inner.gate);
        }

        // sources of both rows joined on Metal3 at both ends
        let upper_source = strip_span(w);
        let lower_source = (twice_y - upper_source.1, twice_y - upper_source.0);
        for x in [(-STRIP / 2, -STRIP / 2 + SOURCE_STRAP), (width + STRIP / 2 - SOURCE_STRAP, width + STRIP / 2)] {
            builder.metal(METAL3, Rect::new(x.0, lower_source.0, x.1, upper_source.1), "s");
        }

        // outer gate bars widened to side bars on Metal1, clear of the end columns by M1.e
        let gate_side = (-STRIP / 2 - M1_E.nm - SIDE_BAR, -STRIP / 2 - M1_E.nm);
        let top_bar = heights.bar;
        let bottom_bar = (twice_y - top_bar.1, twice_y - top_bar.0);
        for (y0, y1) in [top_bar, bottom_bar] {
            builder.metal(METAL1, Rect::new(gate_side.0, y0, width - gate_side.0, y1), outer.gate);
        }
        for x in [gate_side, (width - gate_side.1, width - gate_side.0)] {
            builder.metal(METAL1, Rect::new(x.0, bottom_bar.0, x.1, top_bar.1), outer.gate);
        }

        // outer drain buses likewise on Metal2, outside the Metal1 side bars
        if !outer.diode {
            let drain_side = (gate_side.0 - MN_B.nm - SIDE_BAR, gate_side.0 - MN_B.nm);
            let top_bus = heights.bus;
            let bottom_bus = (twice_y - top_bus.1, twice_y - top_bus.0);
            for (y0, y1) in [top_bus, bottom_bus] {
                builder.metal(METAL2, Rect::new(drain_side.0, y0, width - drain_side.0, y1), outer.drain);
            }
            for x in [drain_side, (width - drain_side.1, width - drain_side.0)] {
                builder.metal(METAL2, Rect::new(x.0, bottom_bus.0, x.1, top_bus.1), outer.drain);
            }
        }
    }

    /// One element per finger and dummy, row by row from the left, with the junctions of its drawn columns.
    pub fn elements(&self) -> Vec<Element> {
        let gates = self.gates();
        let mut list = Vec::new();
        let mut numbers = [0, 0];
        for (row_index, row) in self.rows.iter().enumerate() {
            for gate in 0..gates {
                let left = share(gate, gates, self.finger_width);
                let right = share(gate + 1, gates, self.finger_width);
                let (suffix, terminals, drain, source) = match self.unit_of(row, gate) {
                    None => {
                        let end = if gate < self.dummies { "l" } else { "r" };
                        let place = if gate < self.dummies { gate + 1 } else { gates - gate };
                        let number = if self.dummies == 1 { String::new() } else { place.to_string() };
                        (format!("_r{}d{}{}", row_index + 1, end, number), ["s", "s", "s", "b"], left, right)
                    }
                    Some(letter) => {
                        let slot = if letter == Letter::A { 0 } else { 1 };
                        numbers[slot] += 1;
                        let name = format!("_{}{}", if letter == Letter::A { "a" } else { "b" }, numbers[slot]);
                        let terminals = match (self.mirror, letter) {
                            (false, Letter::A) => ["da", "ga", "s", "b"],
                            (false, Letter::B) => ["db", "gb", "s", "b"],
                            (true, Letter::A) => ["g", "g", "s", "b"],
                            (true, Letter::B) => ["d", "g", "s", "b"],
                        };
                        let drain_left = self.drain_of(row, gate).is_some();
                        if drain_left {
                            (name, terminals, left, right)
                        } else {
                            (name, terminals, right, left)
                        }
                    }
                };
                list.push(finger(self.device.model, suffix, terminals, self.finger_width, self.length, drain, source));
            }
        }
        list
    }
}

/// Appends the shapes and pins of `from` turned by half a turn about (x_sum / 2, y_sum / 2).
fn add_turned(builder: &mut Builder, from: Builder, x_sum: i64, y_sum: i64) {
    let turn = |rect: &Rect| Rect::new(x_sum - rect.x1, y_sum - rect.y1, x_sum - rect.x0, y_sum - rect.y0);
    for shape in from.shapes {
        builder.shapes.push(Shape { layer: shape.layer, rect: turn(&shape.rect), net: shape.net });
    }
    for pin in from.pins {
        builder.pins.push(Pin { name: pin.name, layer: pin.layer, rect: turn(&pin.rect) });
    }
}

struct Heights {
    tie_cut: i64,
    tie_top: i64,
    gate_cut: i64,
    bar: (i64, i64),
    bus: (i64, i64),
}

struct Side {
    strapped: Vec<Letter>,
    gate: &'static str,
    drained: Letter,
    drain: &'static str,
    diode: bool,
}
