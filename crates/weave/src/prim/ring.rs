//! The one ring function, which draws every ring: the body rings of mos_array and isolated_nmos, the isolation
//! and substrate rings of isolated_nmos, and the guard rings substrate_ring and isolation_ring.

use super::Builder;
use crate::geom::Rect;
use crate::tech::*;

/// Width of a tie ring: a contact with its diffusion enclosure on both sides (Cnt.a, Cnt.c).
pub const TIE: i64 = CNT_A.nm + 2 * CNT_C.nm;

/// The pin of a guard ring.
pub const PINS: [&str; 1] = ["tie"];

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum RingKind {
    /// P+ tie: Activ, contacts and Metal1 all round, with pSD over the Activ
    PTie,
    /// N+ tie: Activ, contacts and Metal1 all round, inside an NWell that the caller draws
    NTie,
    /// NWell ring with an N+ tie ring in it, over nBuLay or not
    Isolation { nbulay: bool },
}

/// Draws a closed ring of `kind` on `net` (its pin) around `around`, and returns the ring's outer edge.
///
/// For a tie ring `around` is the ring's hole, which the caller has cleared of the enclosed layers. For an
/// isolation ring it is the outer edge of the enclosed P+ tie Activ: over nBuLay, the NWell ring starts 0.39 um
/// beyond it (nmosi.c) and nBuLay 1.24 um beyond it (nmosi.b), and the NWell reaches 0.4 um past nBuLay, as the
/// kit's isolbox draws it; without nBuLay, the NWell starts NW.d beyond it and is as wide as its N+ tie and NW.e
/// on both sides.
pub(crate) fn ring(builder: &mut Builder, around: Rect, kind: RingKind, net: &str) -> Rect {
    match kind {
        RingKind::PTie => {
            let outer = tie_ring(builder, around, net);
            builder.ring_layer(PSD, outer.grow(PSD_C1.nm), TIE + 2 * PSD_C1.nm);
            outer
        }
        RingKind::NTie => tie_ring(builder, around, net),
        RingKind::Isolation { nbulay: true } => {
            let well_inner = around.grow(NMOSI_C.nm);
            let buried = around.grow(NMOSI_B.nm.max(NMOSI_C.nm + NMOSI_D.nm));
            let well_outer = buried.grow(ISOLBOX_NW_OVER_NBL.nm);
            builder.add(NBULAY, buried, None);
            let well_width = well_outer.x1 - well_inner.x1;
            builder.ring_layer(NWELL, well_outer, well_width);
            tie_ring(builder, well_inner.grow(snap_up((well_width - TIE) / 2)), net);
            well_outer
        }
        RingKind::Isolation { nbulay: false } => {
            let well_inner = around.grow(NW_D.nm.max(NW_F.nm));
            let tie_outer = tie_ring(builder, well_inner.grow(NW_E.nm), net);
            let well_outer = tie_outer.grow(NW_E.nm);
            builder.ring_layer(NWELL, well_outer, well_outer.x1 - well_inner.x1);
            well_outer
        }
    }
}

/// A closed tie ring of diffusion and Metal1 with contacts all round; `hole` is its hole. Its pin is the Metal1
/// of its bottom side.
fn tie_ring(builder: &mut Builder, hole: Rect, net: &str) -> Rect {
    let outer = hole.grow(TIE);
    for side in outer.ring(TIE) {
        builder.add(ACTIV, side, None);
        builder.metal(METAL1, side, net);
    }
    let [bottom, top, left, right] = outer.ring(TIE);
    for row in [bottom, top] {
        builder.cuts(CONT, row, CNT_A.nm, CNT_B.nm, CNT_C.nm);
    }
    for column in [left, right] {
        builder.cuts(CONT, column, CNT_A.nm, CNT_B.nm, CNT_B.nm);
    }
    builder.pin(net, METAL1, bottom);
    outer
}

#[cfg(test)]
mod tests {
    use super::*;

    fn drawn(kind: RingKind) -> (Builder, Rect) {
        let mut builder = Builder::new();
        let outer = ring(&mut builder, Rect::new(0, 0, 10_000, 6_000), kind, "tie");
        (builder, outer)
    }

    #[test]
    fn guard_well_keeps_the_kit_spacings() {
        let (builder, outer) = drawn(RingKind::Isolation { nbulay: false });
        let well: Vec<_> = builder.shapes.iter().filter(|shape| shape.layer == NWELL).collect();
        let inner_edge = well.iter().map(|shape| shape.rect.x1).filter(|x| *x <= 5_000).max().unwrap();
        assert_eq!(inner_edge, -NW_D.nm, "the well starts NW.d beyond what it encloses");
        let tie = builder.shapes.iter().filter(|shape| shape.layer == ACTIV).map(|shape| shape.rect.x0).min().unwrap();
        assert_eq!(tie - outer.x0, NW_E.nm, "the well encloses its tie by NW.e");
        assert!(outer.x1 - outer.x0 - 10_000 >= 2 * NW_A.nm, "the well ring is at least NW.a wide");
        assert!(!builder.shapes.iter().any(|shape| shape.layer == NBULAY));
    }

    #[test]
    fn isolation_over_nbulay_draws_it_under_the_hole() {
        let (builder, outer) = drawn(RingKind::Isolation { nbulay: true });
        let buried = builder.shapes.iter().find(|shape| shape.layer == NBULAY).expect("nBuLay").rect;
        assert_eq!(buried, Rect::new(0, 0, 10_000, 6_000).grow(NMOSI_B.nm));
        assert_eq!(outer, buried.grow(ISOLBOX_NW_OVER_NBL.nm));
    }

    #[test]
    fn p_tie_is_covered_by_psd() {
        let (builder, outer) = drawn(RingKind::PTie);
        assert_eq!(outer, Rect::new(0, 0, 10_000, 6_000).grow(TIE));
        let implant: Vec<_> = builder.shapes.iter().filter(|shape| shape.layer == PSD).collect();
        assert_eq!(implant.len(), 4);
        assert!(implant.iter().any(|shape| shape.rect.x0 == outer.x0 - PSD_C1.nm));
    }
}
