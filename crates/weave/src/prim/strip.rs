//! `rppd_strip` and `rhigh_strip`: straight poly resistor strips side by side, joined in series by Metal1 straps
//! or in parallel by Metal1 bars, with dummy strips at both sides and a closed P+ tie ring on the substrate pin.
//!
//! Each strip is drawn as the kit's rppd or rhigh PCell draws one with b = 0: the PolyRes and HeatRes body, a
//! GatPoly head at each end with a contact bar under a Metal1 head, the SalBlock over the body, and pSD and
//! EXTBlock over body and heads (rhigh adds nSD where it has pSD). The netlist holds one kit device per strip,
//! `rppd` or `rhigh` with w, l and b, whose third terminal is the substrate pin, as the PCell's bulk node
//! (`sub!`) is.

use super::mos_array::in_kit_range;
use super::ring::{ring, RingKind};
use super::{finish, snap_out, Builder, Drawn, Element, SizeError};
use crate::geom::{bounds, Rect};
use crate::netlist::Value;
use crate::tech::*;

pub const PINS: [&str; 3] = ["p", "m", "sub"];

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum ResistorKind {
    Rppd,
    Rhigh,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Connection {
    Series,
    Parallel,
}

/// The kit's figures of one resistor kind (sg13g2_tech.json of the PCells).
#[derive(Debug)]
pub struct ResistorTable {
    pub kind: &'static str,
    pub model: &'static str,
    pub min_width: Rule,
    pub min_length: Rule,
    /// Metal1 over the contact bar along the strip (rppd_met_over_cont; the rhigh PCell takes M1.c1 all round)
    pub metal_over_cont: i64,
    /// pSD (and nSD) of a head reaching into the body (the rhigh PCell's Rhi.c)
    pub implant_into_body: i64,
    pub nsd: bool,
}

pub const RPPD: ResistorTable = ResistorTable {
    kind: "rppd_strip",
    model: "rppd",
    min_width: Rule { name: "rppd_minW", nm: 500 },
    min_length: Rule { name: "rppd_minL", nm: 500 },
    metal_over_cont: 70,
    implant_into_body: 0,
    nsd: false,
};

pub const RHIGH: ResistorTable = ResistorTable {
    kind: "rhigh_strip",
    model: "rhigh",
    min_width: Rule { name: "rhigh_minW", nm: 500 },
    min_length: Rule { name: "rhigh_minL", nm: 960 },
    metal_over_cont: M1_C1.nm,
    implant_into_body: 180,
    nsd: true,
};

/// Largest body length or width the kit's PCells take (1 mm).
pub const MAX_SIZE: i64 = 1_000_000;
/// Most strips of one primitive, dummies apart.
pub const MAX_STRIPS: i64 = 64;

// the PCell's head, from the body's end outwards: SalBlock space to the contact (Rppd.c, Rhi.d), the contact
// bar (Cnt.a), poly beyond it (Cnt.d); pSD and EXTBlock reach Rppd.b (Rhi.c) beyond the poly
const SAL_TO_CONT: i64 = 200;
const HEAD: i64 = SAL_TO_CONT + CNT_A.nm + 70;
const IMPLANT_OVER_POLY: i64 = 180;
const SAL_OVER_POLY: i64 = 200;
/// The contact bar's inset from the strip's sides (CntB.d)
const BAR_INSET: i64 = 70;

/// Space between neighbouring strips' poly: their SalBlocks (0.2 um over the poly) Sal.b apart, which also
/// keeps their EXTBlock (EXTB.b) and pSD (pSD.b) apart; rounded up to 0.1 um.
pub const STRIP_SPACE: Rule = Rule { name: "2 x Sal.c + Sal.b", nm: 900 };
/// Space from the outermost resistor layer to the tie ring's diffusion: EXTB.c (EXTBlock to the ring's pSD) and
/// the ring's pSD over its Activ (pSD.c1), rounded up to 10 nm.
pub const RING_SPACE: Rule = Rule { name: "EXTB.c + pSD.c1", nm: 350 };

#[derive(Clone, Copy, Debug)]
pub struct Strip {
    pub table: &'static ResistorTable,
    pub width: i64,
    pub length: i64,
    pub strips: i64,
    pub connection: Connection,
    pub dummies: i64,
}

impl Strip {
    pub fn kind(&self) -> &'static str {
        self.table.kind
    }

    pub fn check(&self) -> Result<(), SizeError> {
        let table = self.table;
        if self.width < table.min_width.nm {
            return Err(SizeError::new("width", format!("width {} um is below the kit's minimum {}", um(self.width), table.min_width)));
        }
        if self.length < table.min_length.nm {
            return Err(SizeError::new("length", format!("length {} um is below the kit's minimum {}", um(self.length), table.min_length)));
        }
        in_kit_range("width", self.width, (table.min_width.nm, MAX_SIZE))?;
        in_kit_range("length", self.length, (table.min_length.nm, MAX_SIZE))?;
        if !(1..=MAX_STRIPS).contains(&self.strips) {
            return Err(SizeError::new("strips", format!("strips {} is outside 1 to {}", self.strips, MAX_STRIPS)));
        }
        if !(0..=2).contains(&self.dummies) {
            return Err(SizeError::new("dummies", format!("dummies {} is outside 0 to 2 a side", self.dummies)));
        }
        Ok(())
    }

    fn pitch(&self) -> i64 {
        self.width + STRIP_SPACE.nm
    }

    /// The Metal1 head of a strip whose poly starts at x, at its bottom (the body starts at y = 0) or its top.
    fn head_metal(&self, x: i64, top: bool) -> Rect {
        let over = self.table.metal_over_cont;
        let (x0, x1) = (x + BAR_INSET - M1_C1.nm, x + self.width - BAR_INSET + M1_C1.nm);
        let (cut0, cut1) = cut_span(self.length, top);
        Rect::new(x0, cut0 - over, x1, cut1 + over)
    }

    /// One strip as the kit's PCell draws it with b = 0, its poly from x; its Metal1 heads carry no net here.
    fn draw_strip(&self, builder: &mut Builder, x: i64) {
        let (w, l) = (self.width, self.length);
        builder.add(POLYRES, Rect::new(x, 0, x + w, l), None);
        builder.add(HEATRES, Rect::new(x, 0, x + w, l), None);
        builder.add(SALBLOCK, Rect::new(x - SAL_OVER_POLY, 0, x + w + SAL_OVER_POLY, l), None);
        builder.add(EXTBLOCK, Rect::new(x - SAL_OVER_POLY, 0, x + w + SAL_OVER_POLY, l), None);
        let into = self.table.implant_into_body;
        let implants: &[Layer] = if self.table.nsd { &[PSD, NSD] } else { &[PSD] };
        for &implant in implants {
            builder.add(implant, Rect::new(x - IMPLANT_OVER_POLY, 0, x + w + IMPLANT_OVER_POLY, l), None);
        }
        for top in [false, true] {
            let poly = if top { Rect::new(x, l, x + w, l + HEAD) } else { Rect::new(x, -HEAD, x + w, 0) };
            builder.add(GATPOLY, poly, None);
            let reach = poly.grow(IMPLANT_OVER_POLY);
            let head = if top { Rect::new(reach.x0, l - into, reach.x1, reach.y1) } else { Rect::new(reach.x0, reach.y0, reach.x1, into) };
            builder.add(EXTBLOCK, head, None);
            for &implant in implants {
                builder.add(implant, head, None);
            }
            let (cut0, cut1) = cut_span(l, top);
            builder.add(CONT, Rect::new(x + BAR_INSET, cut0, x + w - BAR_INSET, cut1), None);
            builder.add(METAL1, self.head_metal(x, top), None);
        }
    }

    pub fn draw(&self) -> Drawn {
        let mut builder = Builder::new();
        let pitch = self.pitch();
        let (n, d) = (self.strips, self.dummies);
        let x_of = |index: i64| index * pitch;
        for index in -d..n + d {
            self.draw_strip(&mut builder, x_of(index));
        }

        // Metal1 joining the strips, and the pins
        let first = x_of(0);
        let last = x_of(n - 1);
        match self.connection {
            Connection::Parallel => {
                for (top, pin) in [(false, "p"), (true, "m")] {
                    let bar = self.head_metal(first, top).union(&self.head_metal(last, top));
                    builder.metal(METAL1, bar, pin);
                    builder.pin(pin, METAL1, bar);
                }
            }
            Connection::Series => {
                // strip k (from 1) ends at its top where k is odd; strips k and k + 1 are joined at that end
                for k in 1..n {
                    let top = k % 2 == 1;
                    let strap = self.head_metal(x_of(k - 1), top).union(&self.head_metal(x_of(k), top));
                    builder.add(METAL1, strap, None);
                }
                let p = self.head_metal(first, false);
                builder.metal(METAL1, p, "p");
                builder.pin("p", METAL1, p);
                let m = self.head_metal(last, n % 2 == 1);
                builder.metal(METAL1, m, "m");
                builder.pin("m", METAL1, m);
            }
        }

        // the tie ring, and the dummies' heads tied to it
        let extent = bounds(builder.shapes.iter().map(|shape| &shape.rect)).expect("strips draw shapes");
        let hole = snap_out(extent.grow(RING_SPACE.nm));
        let outer = ring(&mut builder, hole, RingKind::PTie, "sub");
        for index in (-d..0).chain(n..n + d) {
            let x = x_of(index);
            for top in [false, true] {
                let head = self.head_metal(x, top);
                let link = if index < 0 { Rect::new(outer.x0, head.y0, head.x1, head.y1) } else { Rect::new(head.x0, head.y0, outer.x1, head.y1) };
                builder.metal(METAL1, link, "sub");
            }
        }
        finish(builder, self.elements(), OUTLINE_MARGIN_SUBSTRATE.nm)
    }

    /// One kit device per strip, dummies first on the left and last on the right, each with its terminals from
    /// its lower head to its upper one; the nets between series strips are the primitive's own (`_n1`, ...).
    pub fn elements(&self) -> Vec<Element> {
        let params = vec![("w", Value::Length(self.width)), ("l", Value::Length(self.length)), ("b", Value::Count(0))];
        let device = |suffix: String, ends: [String; 2]| Element {
            suffix,
            model: self.table.model,
            terminals: vec![ends[0].clone(), ends[1].clone(), "sub".to_string()],
            params: params.clone(),
        };
        let mut elements = Vec::new();
        for index in 1..=self.dummies {
            elements.push(device(format!("_dl{}", index), ["sub".into(), "sub".into()]));
        }
        let inner = |k: i64| format!("_n{}", k);
        for k in 1..=self.strips {
            let ends = match self.connection {
                Connection::Parallel => ["p".to_string(), "m".to_string()],
                Connection::Series => {
                    let from = if k == 1 { "p".to_string() } else { inner(k - 1) };
                    let to = if k == self.strips { "m".to_string() } else { inner(k) };
                    // odd strips run up from their lower head, even ones down from their upper head
                    if k % 2 == 1 {
                        [from, to]
                    } else {
                        [to, from]
                    }
                }
            };
            elements.push(device(format!("_s{}", k), ends));
        }
        for index in 1..=self.dummies {
            elements.push(device(format!("_dr{}", index), ["sub".into(), "sub".into()]));
        }
        elements
    }
}

/// Bottom and top of a head's contact bar: SalBlock space to the contact from the body's end.
fn cut_span(length: i64, top: bool) -> (i64, i64) {
    if top {
        (length + SAL_TO_CONT, length + SAL_TO_CONT + CNT_A.nm)
    } else {
        (-SAL_TO_CONT - CNT_A.nm, -SAL_TO_CONT)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn strip(table: &'static ResistorTable, strips: i64, connection: Connection, dummies: i64) -> Strip {
        Strip { table, width: 1000, length: 3500, strips, connection, dummies }
    }

    #[test]
    fn one_rppd_strip_has_the_pcell_head() {
        let drawn = strip(&RPPD, 1, Connection::Series, 0).draw();
        let metal: Vec<_> = drawn.shapes.iter().filter(|shape| shape.layer == METAL1 && shape.net.as_deref() == Some("p")).collect();
        assert_eq!(metal.len(), 1);
        // the PCell's Metal1 head of a 1 um rppd strip is 0.96 x 0.3 um
        assert_eq!((metal[0].rect.width(), metal[0].rect.height()), (960, 300));
        let rhigh = strip(&RHIGH, 1, Connection::Series, 0).draw();
        let head = rhigh.shapes.iter().find(|shape| shape.layer == METAL1 && shape.net.as_deref() == Some("p")).unwrap();
        assert_eq!((head.rect.width(), head.rect.height()), (960, 260));
        assert!(rhigh.shapes.iter().any(|shape| shape.layer == NSD));
        assert!(!drawn.shapes.iter().any(|shape| shape.layer == NSD));
    }

    #[test]
    fn series_strips_chain_through_their_own_nets() {
        let elements = strip(&RHIGH, 3, Connection::Series, 1).elements();
        let ends: Vec<_> = elements.iter().map(|element| (element.suffix.as_str(), element.terminals[0].as_str(), element.terminals[1].as_str())).collect();
        assert_eq!(ends, vec![("_dl1", "sub", "sub"), ("_s1", "p", "_n1"), ("_s2", "_n2", "_n1"), ("_s3", "_n2", "m"), ("_dr1", "sub", "sub")]);
        assert!(elements.iter().all(|element| element.terminals[2] == "sub"));
    }

    #[test]
    fn parallel_strips_share_both_pins() {
        let elements = strip(&RPPD, 2, Connection::Parallel, 0).elements();
        assert!(elements.iter().all(|element| element.terminals[..2] == ["p".to_string(), "m".to_string()]));
    }

    #[test]
    fn the_minus_pin_of_an_even_series_chain_is_at_the_bottom() {
        for (strips, top) in [(1, true), (2, false), (3, true)] {
            let drawn = strip(&RPPD, strips, Connection::Series, 0).draw();
            let p = drawn.pins.iter().find(|pin| pin.name == "p").unwrap();
            let m = drawn.pins.iter().find(|pin| pin.name == "m").unwrap();
            assert_eq!(m.rect.y0 > p.rect.y1, top, "{} strips", strips);
        }
    }

    #[test]
    fn sizes_below_the_kit_fail_with_their_key() {
        let mut narrow = strip(&RPPD, 1, Connection::Series, 0);
        narrow.width = 495;
        assert_eq!(narrow.check().unwrap_err().key, "width");
        let mut short = strip(&RHIGH, 1, Connection::Series, 0);
        short.length = 955;
        assert_eq!(short.check().unwrap_err().key, "length");
        short.length = 960;
        assert!(short.check().is_ok());
        assert_eq!(strip(&RPPD, 0, Connection::Series, 0).check().unwrap_err().key, "strips");
        assert_eq!(strip(&RPPD, 1, Connection::Series, 3).check().unwrap_err().key, "dummies");
    }
}
