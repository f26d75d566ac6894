//! `mos_array`: a row of sg13_lv_nmos or sg13_lv_pmos fingers with shared diffusion, dummies at both ends and a
//! closed body tie ring.

use super::ring::{ring, RingKind};
use super::{finish, snap_out, Builder, Drawn, Element, SizeError};
use crate::geom::{bounds, Rect};
use crate::netlist::Value;
use crate::tech::*;

pub const PINS: [&str; 4] = ["d", "g", "s", "b"];

/// Narrowest finger that holds a contact and a Via1 with their enclosures.
pub const MIN_CONTACTED_WIDTH: i64 = 350;

/// Width of a source or drain strip: a Via1 and its enclosure by Metal1 on both sides.
pub(crate) const STRIP: i64 = V1_A.nm + 2 * V1_C.nm;

#[derive(Clone, Copy, Debug)]
pub struct MosArray {
    pub device: &'static Device,
    pub finger_width: i64,
    pub length: i64,
    pub fingers: i64,
    pub dummies: i64,
}

/// A size within the kit's range for it; the error names the placement key.
pub(crate) fn in_kit_range(key: &'static str, value: i64, range: (i64, i64)) -> Result<(), SizeError> {
    if value < range.0 || value > range.1 {
        Err(SizeError::new(key, format!("{} {} um is outside the kit's range {} to {} um", key, um(value), um(range.0), um(range.1))))
    } else {
        Ok(())
    }
}

/// A finger wide enough for a contact and a Via1.
pub(crate) fn contacted(finger_width: i64) -> Result<(), SizeError> {
    if finger_width < MIN_CONTACTED_WIDTH {
        return Err(SizeError::new(
            "finger_width",
            format!("finger_width {} um is below the {} um that a contacted finger with a Via1 needs", um(finger_width), um(MIN_CONTACTED_WIDTH)),
        ));
    }
    Ok(())
}

/// Bottom and top of the Metal1 strips over a row of fingers of this width.
pub(crate) fn strip_span(finger_width: i64) -> (i64, i64) {
    (CNT_C.nm - M1_C1.nm, finger_width - CNT_C.nm + M1_C1.nm)
}

impl MosArray {
    /// The sizes that this primitive can draw: the kit's ranges, a contacted finger, 0 to 4 dummies a side and
    /// an even finger count where dummies are drawn. Each error names the placement key that gave the value.
    pub fn check(&self) -> Result<(), SizeError> {
        let device = self.device;
        in_kit_range("finger_width", self.finger_width, device.finger_width)?;
        in_kit_range("length", self.length, device.length)?;
        let (least, most) = (device.fingers.0 as i64, device.fingers.1 as i64);
        if self.fingers < least || self.fingers > most {
            return Err(SizeError::new("fingers", format!("fingers {} is outside the kit's range {} to {}", self.fingers, least, most)));
        }
        contacted(self.finger_width)?;
        if !(0..=4).contains(&self.dummies) {
            return Err(SizeError::new("dummies", format!("dummies {} is outside 0 to 4 a side", self.dummies)));
        }
        if self.dummies > 0 && self.fingers % 2 == 1 {
            return Err(SizeError::new("fingers", "an odd finger count leaves a drain beside a dummy: use an even count or no dummies"));
        }
        Ok(())
    }

    pub fn draw(&self) -> Drawn {
        let mut builder = Builder::new();
        let core = draw_core(&mut builder, self);
        let hole = ring_hole(&core, self);
        match self.device.polarity {
            Polarity::N => {
                ring(&mut builder, hole, RingKind::PTie, "b");
                finish(builder, elements(self), OUTLINE_MARGIN_SUBSTRATE.nm)
            }
            Polarity::P => {
                let outer = ring(&mut builder, hole, RingKind::NTie, "b");
                builder.add(PSD, implant_of(&core), None);
                builder.add(NWELL, outer.grow(NW_E.nm.max(NW_C.nm)), None);
                finish(builder, elements(self), OUTLINE_MARGIN_NWELL.nm)
            }
        }
    }
}

/// The transistor core: fingers, diffusion contacts, drain bus on Metal2, source bus and gate strap on Metal1.
pub(crate) struct Core {
    pub active: Rect,
    pub poly: Rect,
    pub metal: Rect,
}

pub(crate) fn draw_core(builder: &mut Builder, sizes: &MosArray) -> Core {
    let width = sizes.finger_width;
    let length = sizes.length;
    let gates = sizes.fingers + 2 * sizes.dummies;
    let diffusion = 2 * CNT_F.nm + CNT_A.nm;
    let pitch = length + diffusion;
    let column = |index: i64| index * pitch;
    let first = sizes.dummies;
    let last = first + sizes.fingers;

    let active = Rect::new(-CNT_A.nm / 2 - CNT_C.nm, 0, column(gates) + CNT_A.nm / 2 + CNT_C.nm, width);
    builder.add(ACTIV, active, None);

    // strap and pad rows
    let strip_y = strip_span(width);
    let gate_cut_y = strip_y.1 + M1_B.nm + M1_C1.nm;
    let source_top = strip_y.0 - M1_B.nm;
    let pad_cut_y = source_top - M1_C1.nm - CNT_A.nm;
    let source_bottom = (pad_cut_y - M1_C1.nm).min(source_top - SOURCE_BUS.nm);

    // diffusion columns
    let mut drains = Vec::new();
    for index in 0..=gates {
        let x = column(index);
        let is_drain = index >= first && index <= last && (index - first) % 2 == 1;
        let net = if is_drain { "d" } else { "s" };
        let strip = Rect::new(x - STRIP / 2, strip_y.0, x + STRIP / 2, strip_y.1);
        builder.cuts(CONT, Rect::new(x - CNT_A.nm / 2, 0, x + CNT_A.nm / 2, width), CNT_A.nm, CNT_B.nm, CNT_C.nm);
        if is_drain {
            builder.metal(METAL1, strip, net);
            builder.cuts(VIA1, strip, V1_A.nm, V1_B.nm, V1_C1.nm);
            drains.push(strip);
        } else {
            builder.metal(METAL1, Rect::new(strip.x0, source_bottom, strip.x1, strip.y1), net);
        }
    }

    // gates, dummies shorted to the source below the array
    let mut gate_cuts = Vec::new();
    let mut poly = active;
    for index in 0..gates {
        let x0 = column(index) + diffusion / 2;
        let cut_x = x0 + (length - CNT_A.nm).div_euclid(2 * GRID) * GRID;
        let dummy = index < first || index >= last;
        if dummy {
            let pad_cut = Rect::new(cut_x, pad_cut_y, cut_x + CNT_A.nm, pad_cut_y + CNT_A.nm);
            let pad = pad_cut.grow(CNT_D.nm);
            builder.add(GATPOLY, Rect::new(x0, pad.y1, x0 + length, width + GAT_C.nm), None);
            builder.add(GATPOLY, pad.union(&Rect::new(x0, pad.y0, x0 + length, pad.y1)), None);
            builder.add(CONT, pad_cut, None);
            poly = poly.union(&pad);
        } else {
            gate_cuts.push(Rect::new(cut_x, gate_cut_y, cut_x + CNT_A.nm, gate_cut_y + CNT_A.nm));
            builder.add(GATPOLY, Rect::new(x0, -GAT_C.nm, x0 + length, gate_cut_y), None);
        }
    }
    let strap_cuts = bounds(&gate_cuts).expect("an array has one finger at least");
    let strap = strap_cuts.grow(CNT_D.nm);
    let strap = strap.union(&Rect::new(column(first) + diffusion / 2, strap.y0, column(last) - diffusion / 2, strap.y1));
    builder.add(GATPOLY, strap, None);
    for cut in &gate_cuts {
        builder.add(CONT, *cut, None);
    }
    poly = poly.union(&strap).union(&Rect::new(poly.x0, -GAT_C.nm, poly.x1, poly.y1));
    let gate_bar = strap_cuts.grow(M1_C1.nm);
    builder.metal(METAL1, gate_bar, "g");
    builder.pin("g", METAL1, gate_bar);

    // source bus and drain bus
    let source_bus = Rect::new(column(0) - STRIP / 2, source_bottom, column(gates) + STRIP / 2, source_top);
    builder.metal(METAL1, source_bus, "s");
    builder.pin("s", METAL1, source_bus);
    let drain_bus = bounds(&drains).expect("an array has one drain at least");
    builder.metal(METAL2, drain_bus, "d");
    builder.pin("d", METAL2, drain_bus);

    let metal = source_bus.union(&gate_bar).union(&Rect::new(active.x0, strip_y.0, active.x1, strip_y.1));
    Core { active, poly, metal }
}

/// Hole of the body ring: clear of the core on every layer that the ring carries.
pub(crate) fn ring_hole(core: &Core, sizes: &MosArray) -> Rect {
    hole_around(core, sizes.device.polarity)
}

pub(crate) fn hole_around(core: &Core, polarity: Polarity) -> Rect {
    let mut hole = core.active.grow(ACT_B.nm.max(PSD_D.nm + PSD_C1.nm)).union(&core.poly.grow(GAT_D.nm)).union(&core.metal.grow(M1_E.nm));
    if polarity == Polarity::P {
        hole = hole.union(&implant_of(core).grow(PSD_D1.nm.max(CNT_G1.nm - CNT_C.nm)));
    }
    snap_out(hole)
}

pub(crate) fn implant_of(core: &Core) -> Rect {
    core.active.grow_xy(PSD_C.nm, PSD_I.nm)
}

/// Width of a diffusion column between two gates: a contact and its space to each gate (Cnt.f).
pub(crate) const INNER_COLUMN: i64 = 2 * CNT_F.nm + CNT_A.nm;
/// Width of the diffusion at either end of a row: half a column and the contact's enclosure (Cnt.c).
const END_COLUMN: i64 = INNER_COLUMN / 2 + CNT_A.nm / 2 + CNT_C.nm;

/// Area (nm2) and perimeter (nm) of one gate's share of diffusion column `index` of a row of `gates`.
/// An inner column is split between its two gates, and its perimeter share is the finger width plus the
/// column's two short edges halved; an end column belongs to its one gate with its whole perimeter.
pub(crate) fn share(index: i64, gates: i64, width: i64) -> (i64, i64) {
    if index == 0 || index == gates {
        (width * END_COLUMN, 2 * (width + END_COLUMN))
    } else {
        (width * INNER_COLUMN / 2, width + INNER_COLUMN)
    }
}

/// One finger or dummy with the area and perimeter of its drain and source shares.
pub(crate) fn finger(model: &'static str, suffix: String, terminals: [&str; 4], width: i64, length: i64, drain: (i64, i64), source: (i64, i64)) -> Element {
    Element {
        suffix,
        model,
        terminals: terminals.map(String::from).to_vec(),
        params: vec![
            ("w", Value::Length(width)),
            ("l", Value::Length(length)),
            ("ng", Value::Count(1)),
            ("as", Value::Area(source.0)),
            ("ad", Value::Area(drain.0)),
            ("ps", Value::Length(source.1)),
            ("pd", Value::Length(drain.1)),
        ],
    }
}

/// One element per finger and per dummy, each with the as, ad, ps and pd of its drawn diffusion.
pub(crate) fn elements(sizes: &MosArray) -> Vec<Element> {
    let gates = sizes.fingers + 2 * sizes.dummies;
    let first = sizes.dummies;
    let last = first + sizes.fingers;
    let drain_column = |index: i64| index >= first && index <= last && (index - first) % 2 == 1;
    let mut list = Vec::new();
    for gate in 0..gates {
        let left = share(gate, gates, sizes.finger_width);
        let right = share(gate + 1, gates, sizes.finger_width);
        let dummy = gate < first || gate >= last;
        let (suffix, terminals, drain, source) = if dummy {
            let (side, number) = if gate < first { ("l", gate + 1) } else { ("r", gate - last + 1) };
            let suffix = if sizes.dummies == 1 { format!("_d{}", side) } else { format!("_d{}{}", side, number) };
            (suffix, ["s", "s", "s", "b"], left, right)
        } else if drain_column(gate) {
            (format!("_f{}", gate - first + 1), ["d", "g", "s", "b"], left, right)
        } else {
            (format!("_f{}", gate - first + 1), ["d", "g", "s", "b"], right, left)
        };
        list.push(finger(sizes.device.model, suffix, terminals, sizes.finger_width, sizes.length, drain, source));
    }
    list
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sizes(fingers: i64, dummies: i64) -> MosArray {
        MosArray { device: &DEVICES[0], finger_width: 2000, length: 130, fingers, dummies }
    }

    /// Junction area in nm2 and perimeter in nm that the elements put on each terminal net.
    fn totals(list: &[Element]) -> [(i64, i64); 2] {
        let mut drain = (0, 0);
        let mut source = (0, 0);
        for element in list {
            let get = |name: &str| match element.params.iter().find(|(key, _)| *key == name) {
                Some((_, Value::Length(value))) | Some((_, Value::Area(value))) => *value,
                other => panic!("{}{}: {} is {:?}", element.model, element.suffix, name, other),
            };
            for (terminal, area, perimeter) in [(0, "ad", "pd"), (2, "as", "ps")] {
                let total = if element.terminals[terminal] == "d" { &mut drain } else { &mut source };
                total.0 += get(area);
                total.1 += get(perimeter);
            }
        }
        [drain, source]
    }

    #[test]
    fn every_finger_and_dummy_carries_its_junctions() {
        let list = elements(&sizes(8, 1));
        assert_eq!(list.len(), 10);
        for element in &list {
            let keys: Vec<&str> = element.params.iter().map(|(key, _)| *key).collect();
            assert_eq!(keys, ["w", "l", "ng", "as", "ad", "ps", "pd"]);
        }
    }

    #[test]
    fn shares_add_up_to_the_drawn_columns() {
        // 8 fingers of 2 um with a dummy a side: 4 inner drain columns of 0.38 um, and 5 inner and 2 end
        // (0.34 um) source columns, as the kit deck extracts them (AS 5.16 um2 with the dummies)
        let [drain, source] = totals(&elements(&sizes(8, 1)));
        assert_eq!(drain.0, 4 * 2000 * 380);
        assert_eq!(source.0, 5 * 2000 * 380 + 2 * 2000 * 340);
        assert_eq!(source.0, 5_160_000);
        // perimeter: each inner share w + 0.38 um twice over, each end column 2 (w + 0.34 um)
        assert_eq!(drain.1, 8 * (2000 + 380));
        assert_eq!(source.1, 10 * (2000 + 380) + 2 * 2 * (2000 + 340));
        // no dummies and two fingers: the drain in the middle, the ends are sources
        let [drain, source] = totals(&elements(&sizes(2, 0)));
        assert_eq!(drain.0, 2000 * 380);
        assert_eq!(source.0, 2 * 2000 * 340);
    }
}
