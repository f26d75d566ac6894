use std::fmt;

/// Drawing grid in nm.
pub const GRID: i64 = 5;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub name: &'static str,
    pub number: i16,
    pub datatype: i16,
}

const fn layer(name: &'static str, number: i16, datatype: i16) -> Layer {
    Layer { name, number, datatype }
}

// layer map of the kit (sg13g2.lyp)
pub const ACTIV: Layer = layer("Activ", 1, 0);
pub const GATPOLY: Layer = layer("GatPoly", 5, 0);
pub const CONT: Layer = layer("Cont", 6, 0);
pub const METAL1: Layer = layer("Metal1", 8, 0);
pub const METAL2: Layer = layer("Metal2", 10, 0);
pub const PSD: Layer = layer("pSD", 14, 0);
pub const VIA1: Layer = layer("Via1", 19, 0);
pub const VIA2: Layer = layer("Via2", 29, 0);
pub const METAL3: Layer = layer("Metal3", 30, 0);
pub const NWELL: Layer = layer("NWell", 31, 0);
pub const NBULAY: Layer = layer("nBuLay", 32, 0);
pub const VIA3: Layer = layer("Via3", 49, 0);
pub const METAL4: Layer = layer("Metal4", 50, 0);
pub const VIA4: Layer = layer("Via4", 66, 0);
pub const METAL5: Layer = layer("Metal5", 67, 0);
pub const TOPVIA1: Layer = layer("TopVia1", 125, 0);
pub const TOPMETAL1: Layer = layer("TopMetal1", 126, 0);

// layers of the poly resistors and the MIM capacitor, as the kit's PCells draw them
pub const NSD: Layer = layer("nSD", 7, 0);
pub const SALBLOCK: Layer = layer("SalBlock", 28, 0);
pub const MIM: Layer = layer("MIM", 36, 0);
pub const PWELL_BLOCK: Layer = layer("PWell.block", 46, 21);
pub const HEATRES: Layer = layer("HeatRes", 52, 0);
pub const EXTBLOCK: Layer = layer("EXTBlock", 111, 0);
pub const POLYRES: Layer = layer("PolyRes", 128, 0);
pub const VMIM: Layer = layer("Vmim", 129, 0);

/// Text purpose of a metal: the layer that names nets.
pub const TEXT_DATATYPE: i16 = 25;

/// A routing metal with the cut to the metal above.
#[derive(Clone, Copy, Debug)]
pub struct Metal {
    pub layer: Layer,
    pub level: u8,
    pub width: Rule,
    pub space: Rule,
    pub wide_space: Rule,
    /// the cut to the metal above; its rules come from `via_rules`
    pub via_up: Option<Layer>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Rule {
    pub name: &'static str,
    pub nm: i64,
}

const fn rule(name: &'static str, nm: i64) -> Rule {
    Rule { name, nm }
}

impl fmt::Display for Rule {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{} ({} um)", self.name, um(self.nm))
    }
}

pub fn um(nm: i64) -> String {
    let text = format!("{:.3}", nm as f64 / 1000.0);
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

// active
pub const ACT_A: Rule = rule("Act.a", 150);
pub const ACT_B: Rule = rule("Act.b", 210);
pub const ACT_C: Rule = rule("Act.c", 230);

// gate poly
pub const GAT_A: Rule = rule("Gat.a", 130);
pub const GAT_B: Rule = rule("Gat.b", 180);
pub const GAT_C: Rule = rule("Gat.c", 180);
pub const GAT_D: Rule = rule("Gat.d", 70);

// contact
pub const CNT_A: Rule = rule("Cnt.a", 160);
pub const CNT_B: Rule = rule("Cnt.b", 180);
pub const CNT_C: Rule = rule("Cnt.c", 70);
pub const CNT_D: Rule = rule("Cnt.d", 70);
pub const CNT_E: Rule = rule("Cnt.e", 140);
pub const CNT_F: Rule = rule("Cnt.f", 110);
pub const CNT_G1: Rule = rule("Cnt.g1", 90);

// metal 1 and via 1
pub const M1_A: Rule = rule("M1.a", 160);
pub const M1_B: Rule = rule("M1.b", 180);
pub const M1_C1: Rule = rule("M1.c1", 50);
pub const M1_E: Rule = rule("M1.e", 220);
pub const V1_A: Rule = rule("V1.a", 190);
pub const V1_B: Rule = rule("V1.b", 220);
pub const V1_C: Rule = rule("V1.c", 10);
pub const V1_C1: Rule = rule("V1.c1", 50);

// metals 2 to 5 and their vias
pub const MN_A: Rule = rule("Mn.a", 200);
pub const MN_B: Rule = rule("Mn.b", 210);
pub const MN_C1: Rule = rule("Mn.c1", 50);
pub const MN_E: Rule = rule("Mn.e", 240);
pub const VN_A: Rule = rule("Vn.a", 190);
pub const VN_B: Rule = rule("Vn.b", 220);

// top metal and its via (TopVia1 joins Metal5 to TopMetal1)
pub const TM1_A: Rule = rule("TM1.a", 1640);
pub const TM1_B: Rule = rule("TM1.b", 1640);
pub const TV1_A: Rule = rule("TV1.a", 420);
pub const TV1_B: Rule = rule("TV1.b", 420);
pub const TV1_C: Rule = rule("TV1.c", 100);
pub const TV1_D: Rule = rule("TV1.d", 420);

// implants
pub const PSD_A: Rule = rule("pSD.a", 310);
pub const PSD_B: Rule = rule("pSD.b", 310);
pub const PSD_C: Rule = rule("pSD.c", 180);
pub const PSD_C1: Rule = rule("pSD.c1", 30);
pub const PSD_D: Rule = rule("pSD.d", 180);
pub const PSD_D1: Rule = rule("pSD.d1", 30);
pub const PSD_I: Rule = rule("pSD.i", 300);
pub const PSD_J: Rule = rule("pSD.j", 300);

// wells
pub const NW_A: Rule = rule("NW.a", 620);
pub const NW_C: Rule = rule("NW.c", 310);
pub const NW_D: Rule = rule("NW.d", 310);
pub const NW_E: Rule = rule("NW.e", 240);
pub const NW_F: Rule = rule("NW.f", 240);
pub const NBL_A: Rule = rule("NBL.a", 1000);
pub const NBL_F: Rule = rule("NBL.f", 500);
pub const NMOSI_B: Rule = rule("nmosi.b", 1240);
pub const NMOSI_C: Rule = rule("nmosi.c", 390);
pub const NMOSI_D: Rule = rule("nmosi.d", 620);
/// NWell beyond the outer edge of nBuLay, as the kit's isolbox draws it
pub const ISOLBOX_NW_OVER_NBL: Rule = rule("isolbox NWell over nBuLay", 400);

// outline margins: half the space that the outermost layer of a primitive needs to a neighbour's
/// pSD.b (0.31 um) halved and rounded up to 0.01 um: beyond the pSD of an NMOS or a substrate tie ring
pub const OUTLINE_MARGIN_SUBSTRATE: Rule = rule("pSD.b / 2", snap_half(PSD_B.nm));
/// NW.b1 (1.8 um, the p-well between NWells of different nets) halved: beyond an NWell
pub const OUTLINE_MARGIN_NWELL: Rule = rule("NW.b1 / 2", NW_B1.nm / 2);
/// Min. PWell width between NWell regions of different nets
pub const NW_B1: Rule = rule("NW.b1", 1800);

/// Half a space, rounded up to 10 nm.
const fn snap_half(nm: i64) -> i64 {
    (nm / 2 + 9) / 10 * 10
}

/// Height of the Metal1 source bus under a mos_array, weave's own choice rather than a kit rule
pub const SOURCE_BUS: Rule = rule("mos_array source bus", 500);

// latch-up
pub const LU_B: Rule = rule("LU.b", 20000);
pub const LU_D1: Rule = rule("LU.d1", 6000);

pub const METALS: [Metal; 6] = [
    Metal { layer: METAL1, level: 1, width: M1_A, space: M1_B, wide_space: M1_E, via_up: Some(VIA1) },
    Metal { layer: METAL2, level: 2, width: MN_A, space: MN_B, wide_space: MN_E, via_up: Some(VIA2) },
    Metal { layer: METAL3, level: 3, width: MN_A, space: MN_B, wide_space: MN_E, via_up: Some(VIA3) },
    Metal { layer: METAL4, level: 4, width: MN_A, space: MN_B, wide_space: MN_E, via_up: Some(VIA4) },
    Metal { layer: METAL5, level: 5, width: MN_A, space: MN_B, wide_space: MN_E, via_up: Some(TOPVIA1) },
    // TopMetal1 has no wide-line space of its own in the kit's rules; its plain space stands for it
    Metal { layer: TOPMETAL1, level: 6, width: TM1_A, space: TM1_B, wide_space: TM1_B, via_up: None },
];

pub fn metal(name: &str) -> Option<&'static Metal> {
    METALS.iter().find(|metal| metal.layer.name == name)
}

pub fn metal_of(layer: Layer) -> Option<&'static Metal> {
    METALS.iter().find(|metal| metal.layer == layer)
}

/// Size, space and enclosures of the cut above a metal level.
pub fn via_rules(level: u8) -> (Rule, Rule, Rule, Rule) {
    match level {
        1 => (V1_A, V1_B, V1_C, V1_C1),
        5 => (TV1_A, TV1_B, TV1_C, TV1_C),
        _ => (VN_A, VN_B, rule("Vn.c", 5), rule("Vn.c1", 50)),
    }
}

/// Enclosure of a cut from below by the metal above it: TopMetal1 over TopVia1, Mn over the other cuts.
pub fn via_cover_above(level: u8) -> (Rule, Rule) {
    if level == 5 {
        (TV1_D, TV1_D)
    } else {
        (rule("Mn.c", 5), MN_C1)
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Polarity {
    N,
    P,
}

#[derive(Clone, Copy, Debug)]
pub struct Device {
    pub model: &'static str,
    pub polarity: Polarity,
    pub finger_width: (i64, i64),
    pub length: (i64, i64),
    pub fingers: (u32, u32),
}

/// The kit's ranges for its low-voltage MOS (sg13g2_tech.json of the PCells).
pub const DEVICES: [Device; 2] = [
    Device { model: "sg13_lv_nmos", polarity: Polarity::N, finger_width: (150, 10000), length: (130, 10000), fingers: (1, 100) },
    Device { model: "sg13_lv_pmos", polarity: Polarity::P, finger_width: (150, 10000), length: (130, 10000), fingers: (1, 100) },
];

pub struct Kit {
    pub name: &'static str,
    pub devices: &'static [Device],
}

pub const KITS: [Kit; 1] = [Kit { name: "ihp-sg13g2", devices: &DEVICES }];

pub fn kit(name: &str) -> Result<&'static Kit, String> {
    KITS.iter().find(|kit| kit.name == name).ok_or_else(|| {
        let known: Vec<_> = KITS.iter().map(|kit| kit.name).collect();
        format!("unknown kit '{}': weave has tables for {} only", name, known.join(", "))
    })
}

impl Kit {
    pub fn device(&self, model: &str) -> Option<&'static Device> {
        self.devices.iter().find(|device| device.model == model)
    }
}

pub fn on_grid(nm: i64) -> bool {
    nm % GRID == 0
}

pub fn snap_up(nm: i64) -> i64 {
    (nm + GRID - 1).div_euclid(GRID) * GRID
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn made_up_kit_is_refused() {
        let error = kit("nokit").err().expect("nokit must fail");
        assert!(error.contains("unknown kit 'nokit'"), "{}", error);
        assert!(kit("ihp-sg13g2").is_ok());
    }

    #[test]
    fn micrometres_print_short() {
        assert_eq!(um(130), "0.13");
        assert_eq!(um(2000), "2");
        assert_eq!(um(-5), "-0.005");
    }
}
