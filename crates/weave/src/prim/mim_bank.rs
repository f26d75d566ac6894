//! `cmim_bank`: rows x columns of MIM units of one size on one Metal5 bottom plate, their TopMetal1 top plates
//! strapped together, over a PWell block inside a closed P+ tie ring on the substrate pin.
//!
//! Each unit is drawn as the core of the kit's rfcmim PCell: the MIM, Metal5 beyond it by MIM.c, TopMetal1
//! inside it by MIM.d and a Vmim array under the TopMetal1 by TV1.d. The PWell block reaches 3 um beyond the
//! units and the tie ring lies 3.6 um beyond them, as the PCell draws its own. The netlist holds one
//! cap_rfcmim per unit, top plate first, with its substrate pin on the ring's net, so that the bottom plate's
//! path to the substrate (the model's Cox, Csub and Rsub) is simulated.

use super::ring::{ring, RingKind, TIE};
use super::{finish, Builder, Drawn, Element, SizeError};
use crate::geom::Rect;
use crate::netlist::Value;
use crate::tech::*;

pub const PINS: [&str; 3] = ["top", "bottom", "sub"];

/// The kit's smallest rfcmim side (rfcmim_minLW), below which its model is not fitted.
pub const MIN_SIDE: Rule = Rule { name: "rfcmim_minLW", nm: 7000 };
/// The kit's largest MIM area in um2 (Mim_g of its PCell tables).
pub const MAX_AREA_UM2: i64 = 5625;
/// Most units of one bank.
pub const MAX_UNITS: i64 = 256;

/// Metal5 beyond the MIM (MIM.c)
const M5_OVER_MIM: i64 = 600;
/// MIM beyond the TopMetal1 of its top plate (MIM.d, the PCell's via_over)
const MIM_OVER_TM1: i64 = 360;
/// Space between neighbouring units' MIM: each unit's tie ring 3.6 um away, with one tie line between two units
pub const UNIT_SPACE: Rule = Rule { name: "2 x 3.6 um + tie", nm: 2 * RING_HOLE_OVER_MIM + TIE };
/// Width of the TopMetal1 straps and feeds: the model's wfeed, as the study writes it
pub const FEED: i64 = 2000;
/// PWell block beyond the units, and the tie ring's hole, as the rfcmim PCell draws them
const PWELL_BLOCK_OVER_MIM: i64 = 3000;
const RING_HOLE_OVER_MIM: i64 = 3600;

#[derive(Clone, Copy, Debug)]
pub struct MimBank {
    /// a unit's size across the rows (y), the kit's w
    pub width: i64,
    /// a unit's size along the rows (x), the kit's l
    pub length: i64,
    pub rows: i64,
    pub columns: i64,
}

impl MimBank {
    pub fn check(&self) -> Result<(), SizeError> {
        for (key, value) in [("width", self.width), ("length", self.length)] {
            if value < MIN_SIDE.nm {
                return Err(SizeError::new(key, format!("{} {} um is below the kit's smallest MIM unit, {}", key, um(value), MIN_SIDE)));
            }
        }
        let area = self.width as i128 * self.length as i128;
        if area > MAX_AREA_UM2 as i128 * 1_000_000 {
            return Err(SizeError::new(
                "width",
                format!("a unit of {} x {} um is above the kit's largest MIM area, {} um2", um(self.length), um(self.width), MAX_AREA_UM2),
            ));
        }
        for (key, value) in [("rows", self.rows), ("columns", self.columns)] {
            if value < 1 {
                return Err(SizeError::new(key, format!("{} {} leaves the bank with no unit", key, value)));
            }
        }
        if self.rows * self.columns > MAX_UNITS {
            return Err(SizeError::new("rows", format!("{} x {} units is more than {} in one bank", self.rows, self.columns, MAX_UNITS)));
        }
        Ok(())
    }

    fn unit(&self, row: i64, column: i64) -> Rect {
        let (x, y) = (column * (self.length + UNIT_SPACE.nm), row * (self.width + UNIT_SPACE.nm));
        Rect::new(x, y, x + self.length, y + self.width)
    }

    pub fn draw(&self) -> Drawn {
        let mut builder = Builder::new();
        let (size, space, _, _) = via_rules(5);
        let (tm1_over_via, _) = via_cover_above(5);
        for row in 0..self.rows {
            for column in 0..self.columns {
                let mim = self.unit(row, column);
                builder.add(MIM, mim, None);
                builder.add(PWELL_BLOCK, mim.grow(PWELL_BLOCK_OVER_MIM), None);
                let plate = mim.grow(-MIM_OVER_TM1);
                builder.metal(TOPMETAL1, plate, "top");
                builder.cut_array(VMIM, plate, size.nm, space.nm, tm1_over_via.nm);
                let bottom = mim.grow(M5_OVER_MIM);
                builder.metal(METAL5, bottom, "bottom");

                // straps to the next unit along the row, and from the first column across the rows; the top
                // plate's run a quarter of the unit above the centre line and the bottom plate's a quarter below,
                // so that the two plates' straps never overlap
                let (cx, cy) = on_grid_centre(mim);
                let (top_y, bottom_y) = (snap_down(cy + self.width / 4), snap_down(cy - self.width / 4));
                let (top_x, bottom_x) = (snap_down(cx + self.length / 4), snap_down(cx - self.length / 4));
                if column + 1 < self.columns {
                    let next = self.unit(row, column + 1);
                    builder.metal(TOPMETAL1, Rect::new(plate.x1, top_y - FEED / 2, next.x0 + MIM_OVER_TM1, top_y + FEED / 2), "top");
                    builder.metal(METAL5, Rect::new(bottom.x1, bottom_y - FEED / 2, next.x0 - M5_OVER_MIM, bottom_y + FEED / 2), "bottom");
                }
                if row + 1 < self.rows && column == 0 {
                    let next = self.unit(row + 1, column);
                    builder.metal(TOPMETAL1, Rect::new(top_x - FEED / 2, plate.y1, top_x + FEED / 2, next.y0 + MIM_OVER_TM1), "top");
                    builder.metal(METAL5, Rect::new(bottom_x - FEED / 2, bottom.y1, bottom_x + FEED / 2, next.y0 - M5_OVER_MIM), "bottom");
                }
            }
        }

        // the tie ring around the bank, with a tie line between neighbouring units, so that every unit sits in a
        // ring of its own 3.6 um away as the PCell's unit does
        let units = self.unit(0, 0).union(&self.unit(self.rows - 1, self.columns - 1));
        let hole = units.grow(RING_HOLE_OVER_MIM);
        let outer = ring(&mut builder, hole, RingKind::PTie, "sub");
        let columns: Vec<(i64, i64)> =
            (1..self.columns).map(|column| (self.unit(0, column).x0 - RING_HOLE_OVER_MIM - TIE, self.unit(0, column).x0 - RING_HOLE_OVER_MIM)).collect();
        let rows: Vec<(i64, i64)> =
            (1..self.rows).map(|row| (self.unit(row, 0).y0 - RING_HOLE_OVER_MIM - TIE, self.unit(row, 0).y0 - RING_HOLE_OVER_MIM)).collect();
        for &(x0, x1) in &columns {
            tie_line(&mut builder, Rect::new(x0, hole.y0, x1, hole.y1), &rows, true);
        }
        for &(y0, y1) in &rows {
            tie_line(&mut builder, Rect::new(hole.x0, y0, hole.x1, y1), &columns, false);
        }

        // feeds from the first unit's row: the top plate's to the left, the bottom plate's from the last unit of
        // the row to the right, each to the ring's outer edge, where its pin is
        let first = self.unit(0, 0);
        let last = self.unit(0, self.columns - 1);
        let (_, cy) = on_grid_centre(first);
        let top_feed = Rect::new(outer.x0, cy - FEED / 2, first.x0 + MIM_OVER_TM1, cy + FEED / 2);
        builder.metal(TOPMETAL1, top_feed, "top");
        builder.pin("top", TOPMETAL1, Rect::new(outer.x0, top_feed.y0, outer.x0 + FEED, top_feed.y1));
        let bottom_feed = Rect::new(last.x1 + M5_OVER_MIM, cy - FEED / 2, outer.x1, cy + FEED / 2);
        builder.metal(METAL5, bottom_feed, "bottom");
        builder.pin("bottom", METAL5, Rect::new(outer.x1 - FEED, bottom_feed.y0, outer.x1, bottom_feed.y1));
        finish(builder, self.elements(), OUTLINE_MARGIN_SUBSTRATE.nm)
    }

    /// One cap_rfcmim per unit, row by row from the first unit, top plate first.
    pub fn elements(&self) -> Vec<Element> {
        let params = vec![("w", Value::Length(self.width)), ("l", Value::Length(self.length)), ("wfeed", Value::Length(FEED))];
        (1..=self.rows * self.columns)
            .map(|index| Element {
                suffix: format!("_u{}", index),
                model: "cap_rfcmim",
                terminals: vec!["top".into(), "bottom".into(), "sub".into()],
                params: params.clone(),
            })
            .collect()
    }
}

/// A straight tie line inside the bank's ring: Activ, pSD and Metal1 on `sub`, with contacts between the lines
/// that cross it, which are drawn with their own.
fn tie_line(builder: &mut Builder, line: Rect, crossings: &[(i64, i64)], vertical: bool) {
    builder.add(ACTIV, line, None);
    builder.metal(METAL1, line, "sub");
    builder.add(PSD, line.grow(PSD_C1.nm), None);
    let (start, end) = if vertical { (line.y0, line.y1) } else { (line.x0, line.x1) };
    let mut stops: Vec<(i64, i64)> = crossings.to_vec();
    stops.push((end, end));
    let mut from = start;
    for (low, high) in stops {
        let piece = if vertical { Rect::new(line.x0, from, line.x1, low) } else { Rect::new(from, line.y0, low, line.y1) };
        builder.cuts(CONT, piece, CNT_A.nm, CNT_B.nm, CNT_B.nm);
        from = high;
    }
}

fn snap_down(nm: i64) -> i64 {
    nm.div_euclid(GRID) * GRID
}

/// The centre of a unit, down to the drawing grid, so that a strap centred on it stays on the grid.
fn on_grid_centre(rect: Rect) -> (i64, i64) {
    let (x, y) = rect.centre();
    (snap_down(x), snap_down(y))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn bank(rows: i64, columns: i64) -> MimBank {
        MimBank { width: 18210, length: 18210, rows, columns }
    }

    #[test]
    fn each_unit_is_one_device_with_the_substrate_pin() {
        let elements = bank(2, 3).elements();
        assert_eq!(elements.len(), 6);
        assert!(elements.iter().all(|element| element.model == "cap_rfcmim" && element.terminals == ["top", "bottom", "sub"]));
        assert_eq!(elements[5].suffix, "_u6");
    }

    #[test]
    fn every_unit_has_its_own_bottom_plate_and_pwell_block_and_its_vias_inside_the_mim() {
        let drawn = bank(2, 2).draw();
        let mims: Vec<_> = drawn.shapes.iter().filter(|shape| shape.layer == MIM).map(|shape| shape.rect).collect();
        assert_eq!(mims.len(), 4);
        let blocks: Vec<_> = drawn.shapes.iter().filter(|shape| shape.layer == PWELL_BLOCK).map(|shape| shape.rect).collect();
        assert_eq!(blocks.len(), 4);
        for mim in &mims {
            assert_eq!(blocks.iter().filter(|block| block.overlaps(mim)).count(), 1);
            let plate = mim.grow(M5_OVER_MIM);
            assert!(drawn.shapes.iter().any(|shape| shape.layer == METAL5 && shape.rect == plate));
        }
        for (index, one) in blocks.iter().enumerate() {
            for other in &blocks[index + 1..] {
                assert!(!one.grow(1000).overlaps(other), "PWell blocks closer than 2 um");
            }
        }
        for via in drawn.shapes.iter().filter(|shape| shape.layer == VMIM) {
            assert!(mims.iter().any(|mim| mim.grow(-MIM_OVER_TM1 - 420).x0 <= via.rect.x0 && via.rect.x1 <= mim.grow(-MIM_OVER_TM1 - 420).x1));
        }
    }

    #[test]
    fn sizes_below_the_kit_or_no_units_fail_with_their_key() {
        let mut small = bank(1, 1);
        small.width = 6995;
        assert_eq!(small.check().unwrap_err().key, "width");
        small.width = 7000;
        assert!(small.check().is_ok());
        assert_eq!(bank(0, 2).check().unwrap_err().key, "rows");
        assert_eq!(bank(2, 0).check().unwrap_err().key, "columns");
        let large = MimBank { width: 75005, length: 75000, rows: 1, columns: 1 };
        assert!(large.check().is_err());
        assert!(MimBank { width: 75000, length: 75000, rows: 1, columns: 1 }.check().is_ok());
    }
}
