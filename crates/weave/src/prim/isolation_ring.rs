//! `isolation_ring`: a closed NWell ring with its N+ tie ring, drawn around the primitives that the placement
//! file names, over nBuLay or not. Its pin `tie` goes on the supply net.

use super::ring::{ring, RingKind};
use super::{finish_in_place, Builder, Drawn};
use crate::geom::{bounds, Shape};
use crate::tech::*;

#[derive(Clone, Debug)]
pub struct IsolationRing {
    pub around: Vec<String>,
    pub nbulay: bool,
}

impl IsolationRing {
    /// The ring keeps its spacings (ring::ring) from the outer edge of the enclosed Activ.
    pub fn draw(&self, enclosed: &[Shape]) -> Drawn {
        let activ: Vec<_> = enclosed.iter().filter(|shape| shape.layer == ACTIV).map(|shape| shape.rect).collect();
        let around = bounds(&activ).expect("an isolation ring encloses diffusion");
        let mut builder = Builder::new();
        ring(&mut builder, around, RingKind::Isolation { nbulay: self.nbulay }, "tie");
        finish_in_place(builder, OUTLINE_MARGIN_NWELL.nm)
    }
}
