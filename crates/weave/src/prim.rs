use crate::geom::{bounds, Pin, Rect, Shape};
use crate::tech::*;

/// A drawn primitive in its own frame, outline lower left at the origin.
#[derive(Clone, Debug)]
pub struct Drawn {
    pub outline: Rect,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    pub devices: Vec<Element>,
}

/// A netlist element whose terminals name pins of the primitive.
#[derive(Clone, Debug, PartialEq)]
pub struct Element {
    pub suffix: String,
    pub model: &'static str,
    pub terminals: Vec<String>,
    pub width: i64,
    pub length: i64,
    pub fingers: u32,
}

#[derive(Clone, Copy, Debug)]
pub struct MosSizes {
    pub device: &'static Device,
    pub finger_width: i64,
    pub length: i64,
    pub fingers: u32,
    pub dummies: u32,
}

/// Narrowest finger that holds a contact and a Via1 with their enclosures.
pub const MIN_CONTACTED_WIDTH: i64 = 350;

const RING: i64 = CNT_A.nm + 2 * CNT_C.nm;
const STRIP: i64 = V1_A.nm + 2 * V1_C.nm;
const SOURCE_BUS: i64 = 500;

struct Builder {
    shapes: Vec<Shape>,
    pins: Vec<Pin>,
}

impl Builder {
    fn new() -> Builder {
        Builder { shapes: Vec::new(), pins: Vec::new() }
    }

    fn add(&mut self, layer: Layer, rect: Rect, net: Option<&str>) {
        self.shapes.push(Shape { layer, rect, net: net.map(str::to_string) });
    }

    fn metal(&mut self, layer: Layer, rect: Rect, net: &str) {
        self.add(layer, rect, Some(net));
    }

    fn pin(&mut self, name: &str, layer: Layer, rect: Rect) {
        self.pins.push(Pin { name: name.to_string(), layer, rect });
    }

    /// Squares of `size` along the long axis of `rect`, `space` apart, centred, at least `margin` from its ends.
    fn cuts(&mut self, layer: Layer, rect: Rect, size: i64, space: i64, margin: i64) -> usize {
        let along_x = rect.width() >= rect.height();
        let (length, across) = if along_x { (rect.width(), rect.height()) } else { (rect.height(), rect.width()) };
        let usable = length - 2 * margin;
        if usable < size || across < size {
            return 0;
        }
        let count = ((usable - size) / (size + space) + 1) as i64;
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

    /// A closed tie ring of diffusion and Metal1 with contacts all round; `inner` is its hole.
    fn tie_ring(&mut self, inner: Rect, net: &str) -> Rect {
        let outer = inner.grow(RING);
        for side in outer.ring(RING) {
            self.add(ACTIV, side, None);
            self.metal(METAL1, side, net);
        }
        let [bottom, top, left, right] = outer.ring(RING);
        for row in [bottom, top] {
            self.cuts(CONT, row, CNT_A.nm, CNT_B.nm, CNT_C.nm);
        }
        for column in [left, right] {
            self.cuts(CONT, column, CNT_A.nm, CNT_B.nm, CNT_B.nm);
        }
        self.pin(net, METAL1, bottom);
        outer
    }

    fn ring_layer(&mut self, layer: Layer, outer: Rect, width: i64) {
        for side in outer.ring(width) {
            self.add(layer, side, None);
        }
    }
}

/// The transistor core: fingers, diffusion contacts, drain bus on Metal2, source bus and gate strap on Metal1.
struct Core {
    active: Rect,
    poly: Rect,
    metal: Rect,
}

fn draw_core(builder: &mut Builder, sizes: &MosSizes) -> Core {
    let width = sizes.finger_width;
    let length = sizes.length;
    let gates = (sizes.fingers + 2 * sizes.dummies) as i64;
    let diffusion = 2 * CNT_F.nm + CNT_A.nm;
    let pitch = length + diffusion;
    let column = |index: i64| index * pitch;
    let first = sizes.dummies as i64;
    let last = first + sizes.fingers as i64;

    let active = Rect::new(-CNT_A.nm / 2 - CNT_C.nm, 0, column(gates) + CNT_A.nm / 2 + CNT_C.nm, width);
    builder.add(ACTIV, active, None);

    // strap and pad rows
    let strip_y = (CNT_C.nm - M1_C1.nm, width - CNT_C.nm + M1_C1.nm);
    let gate_cut_y = strip_y.1 + M1_B.nm + M1_C1.nm;
    let source_top = strip_y.0 - M1_B.nm;
    let pad_cut_y = source_top - M1_C1.nm - CNT_A.nm;
    let source_bottom = (pad_cut_y - M1_C1.nm).min(source_top - SOURCE_BUS);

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
fn ring_hole(core: &Core, sizes: &MosSizes) -> Rect {
    let mut hole = core.active.grow(ACT_B.nm.max(PSD_D.nm + PSD_C1.nm)).union(&core.poly.grow(GAT_D.nm)).union(&core.metal.grow(M1_E.nm));
    if sizes.device.polarity == Polarity::P {
        hole = hole.union(&implant_of(core).grow(PSD_D1.nm.max(CNT_G1.nm - CNT_C.nm)));
    }
    snap_out(hole)
}

fn implant_of(core: &Core) -> Rect {
    core.active.grow_xy(PSD_C.nm, PSD_I.nm)
}

fn snap_out(rect: Rect) -> Rect {
    Rect::new(-snap_up(-rect.x0), -snap_up(-rect.y0), snap_up(rect.x1), snap_up(rect.y1))
}

fn finish(mut builder: Builder, devices: Vec<Element>, margin: i64) -> Drawn {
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

fn elements(sizes: &MosSizes) -> Vec<Element> {
    let mut list = vec![Element {
        suffix: String::new(),
        model: sizes.device.model,
        terminals: ["d", "g", "s", "b"].map(String::from).to_vec(),
        width: sizes.finger_width * sizes.fingers as i64,
        length: sizes.length,
        fingers: sizes.fingers,
    }];
    for (side, count) in [("l", sizes.dummies), ("r", sizes.dummies)] {
        for index in 0..count {
            let suffix = if count == 1 { format!("_d{}", side) } else { format!("_d{}{}", side, index + 1) };
            list.push(Element {
                suffix,
                model: sizes.device.model,
                terminals: ["s", "s", "s", "b"].map(String::from).to_vec(),
                width: sizes.finger_width,
                length: sizes.length,
                fingers: 1,
            });
        }
    }
    list
}

/// Outline margin: half the space the outermost layers need to a neighbour.
const MARGIN_SUBSTRATE: i64 = 160;
const MARGIN_NWELL: i64 = 900;

pub fn mos_array(sizes: &MosSizes) -> Drawn {
    let mut builder = Builder::new();
    let core = draw_core(&mut builder, sizes);
    let hole = ring_hole(&core, sizes);
    let ring = builder.tie_ring(hole, "b");
    match sizes.device.polarity {
        Polarity::N => {
            builder.ring_layer(PSD, ring.grow(PSD_C1.nm), RING + 2 * PSD_C1.nm);
            finish(builder, elements(sizes), MARGIN_SUBSTRATE)
        }
        Polarity::P => {
            builder.add(PSD, implant_of(&core), None);
            builder.add(NWELL, ring.grow(NW_E.nm.max(NW_C.nm)), None);
            finish(builder, elements(sizes), MARGIN_NWELL)
        }
    }
}

pub fn isolated_nmos(sizes: &MosSizes) -> Drawn {
    let mut builder = Builder::new();
    let core = draw_core(&mut builder, sizes);
    let hole = ring_hole(&core, sizes);
    let body = builder.tie_ring(hole, "b");
    builder.ring_layer(PSD, body.grow(PSD_C1.nm), RING + 2 * PSD_C1.nm);

    // isolation: nBuLay under the well, NWell ring over its edge
    let well_inner = body.grow(NMOSI_C.nm);
    let buried = body.grow(NMOSI_B.nm.max(NMOSI_C.nm + NMOSI_D.nm));
    let well_outer = buried.grow(ISOLBOX_NW_OVER_NBL.nm);
    builder.add(NBULAY, buried, None);
    let well_width = well_outer.x1 - well_inner.x1;
    builder.ring_layer(NWELL, well_outer, well_width);
    let tie_hole = well_inner.grow(snap_up((well_width - RING) / 2));
    builder.tie_ring(tie_hole, "ring");

    // substrate tie outside the well
    let substrate_hole = well_outer.grow(NW_F.nm.max(NBL_F.nm - ISOLBOX_NW_OVER_NBL.nm));
    let substrate = builder.tie_ring(substrate_hole, "sub");
    builder.ring_layer(PSD, substrate.grow(PSD_C1.nm), RING + 2 * PSD_C1.nm);

    finish(builder, elements(sizes), MARGIN_SUBSTRATE)
}

pub const MOS_ARRAY_PINS: [&str; 4] = ["d", "g", "s", "b"];
pub const ISOLATED_NMOS_PINS: [&str; 6] = ["d", "g", "s", "b", "ring", "sub"];

pub fn ring_width() -> i64 {
    RING
}
