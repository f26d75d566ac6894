//! `isolated_nmos`: the NMOS `mos_array` in an isolated p-well, with its body ring inside an NWell ring over
//! nBuLay and a substrate tie ring outside.

use super::mos_array::{draw_core, elements, ring_hole, MosArray};
use super::ring::{ring, RingKind};
use super::{finish, Builder, Drawn, SizeError};
use crate::tech::*;

pub const PINS: [&str; 6] = ["d", "g", "s", "b", "ring", "sub"];

#[derive(Clone, Copy, Debug)]
pub struct IsolatedNmos {
    pub array: MosArray,
}

impl IsolatedNmos {
    /// The sizes of its array, and an NMOS device.
    pub fn check(&self) -> Result<(), SizeError> {
        if self.array.device.polarity != Polarity::N {
            return Err(SizeError::new("device", "isolated_nmos takes an NMOS device"));
        }
        self.array.check()
    }

    pub fn draw(&self) -> Drawn {
        let sizes = &self.array;
        let mut builder = Builder::new();
        let core = draw_core(&mut builder, sizes);
        let hole = ring_hole(&core, sizes);
        let body = ring(&mut builder, hole, RingKind::PTie, "b");
        let well = ring(&mut builder, body, RingKind::Isolation { nbulay: true }, "ring");
        // substrate tie outside the well, NW.f from the NWell and NBL.f from nBuLay
        let substrate_hole = well.grow(NW_F.nm.max(NBL_F.nm - ISOLBOX_NW_OVER_NBL.nm));
        ring(&mut builder, substrate_hole, RingKind::PTie, "sub");
        finish(builder, elements(sizes), OUTLINE_MARGIN_SUBSTRATE.nm)
    }
}
