//! `substrate_ring`: a closed P+ tie ring with contacts and Metal1 all round, drawn around the primitives that
//! the placement file names. Its pin `tie` goes on the ground net: a second net that taps the substrate would be
//! shorted to the first through it.

use super::ring::{ring, RingKind};
use super::{finish_in_place, snap_out, Builder, Drawn};
use crate::geom::{bounds, Rect, Shape};
use crate::tech::*;

#[derive(Clone, Debug)]
pub struct SubstrateRing {
    pub around: Vec<String>,
}

/// The hole of a P+ ring around shapes: clear of their diffusion (Act.b, and pSD.d for the ring's own pSD), their
/// pSD (pSD.b from the ring's own), their NWell (NW.f), their nBuLay (NBL.f), their poly (Gat.d) and their Metal1
/// (M1.e beside a wide line).
pub(crate) fn clear_of(enclosed: &[Shape]) -> Rect {
    let grown: Vec<Rect> = enclosed
        .iter()
        .filter_map(|shape| {
            let space = match shape.layer {
                layer if layer == ACTIV => ACT_B.nm.max(PSD_D.nm + PSD_C1.nm),
                // the ring's own pSD reaches pSD.c1 inside its Activ
                layer if layer == PSD => PSD_B.nm + PSD_C1.nm,
                layer if layer == NWELL => NW_F.nm,
                layer if layer == NBULAY => NBL_F.nm,
                layer if layer == GATPOLY => GAT_D.nm,
                layer if layer == METAL1 => M1_E.nm,
                _ => return None,
            };
            Some(shape.rect.grow(space))
        })
        .collect();
    snap_out(bounds(&grown).expect("a ring encloses shapes"))
}

impl SubstrateRing {
    pub fn draw(&self, enclosed: &[Shape]) -> Drawn {
        let mut builder = Builder::new();
        ring(&mut builder, clear_of(enclosed), RingKind::PTie, "tie");
        finish_in_place(builder, OUTLINE_MARGIN_SUBSTRATE.nm)
    }
}
