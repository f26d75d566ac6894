//! A cell as built from its placement file: the primitives drawn and placed, the wires routed, the ports labelled.

use std::path::PathBuf;

use crate::geom::{bounds, Label, Pin, Rect, Shape, Transform};
use crate::netlist;
use crate::place::{self, PlaceError};
use crate::tech::{self, Layer, METALS};

/// A cell as built: its own shapes in the cell's frame, its labels, its netlist, the cells it places and the pins
/// of its ports.
#[derive(Clone, Debug)]
pub struct Cell {
    pub name: String,
    pub source: PathBuf,
    pub ports: Vec<String>,
    pub outline: Rect,
    /// the shapes drawn in this cell, not those of the cells it places
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub instances: Vec<netlist::Instance>,
    pub children: Vec<Placement>,
    /// every pin of a primitive or placed cell on a port, named after the port, in the cell's frame
    pub pins: Vec<Pin>,
}

/// A cell placed in another: the built child and how it sits in the parent's frame.
#[derive(Clone, Debug)]
pub struct Placement {
    pub name: String,
    pub cell: Cell,
    pub transform: Transform,
    /// the child's port to the parent's net
    pub nets: std::collections::BTreeMap<String, String>,
}

impl Cell {
    /// Every shape of the cell and of the cells it places, in this cell's frame. A shape of a placed cell on one of
    /// its ports carries the parent's net; one on a net inside it carries `instance/net`, which no parent net is.
    pub fn flat_shapes(&self) -> Vec<Shape> {
        let mut shapes = self.shapes.clone();
        for child in &self.children {
            shapes.extend(child.flat_shapes());
        }
        shapes
    }

    /// The cells placed in this one and in those it places, each once, the innermost first.
    pub fn descendants(&self) -> Vec<&Cell> {
        let mut found: Vec<&Cell> = Vec::new();
        for child in &self.children {
            for cell in child.cell.descendants().into_iter().chain(std::iter::once(&child.cell)) {
                if !found.iter().any(|known| known.name == cell.name) {
                    found.push(cell);
                }
            }
        }
        found
    }
}

impl Placement {
    /// The child's flat shapes in the parent's frame, with the parent's nets.
    pub fn flat_shapes(&self) -> Vec<Shape> {
        self.cell
            .flat_shapes()
            .into_iter()
            .map(|shape| Shape { layer: shape.layer, rect: self.transform.rect(&shape.rect), net: shape.net.map(|net| self.net(&net)) })
            .collect()
    }

    fn net(&self, inner: &str) -> String {
        self.nets.get(inner).cloned().unwrap_or_else(|| format!("{}/{}", self.name, inner))
    }
}

struct Placed {
    outline: Rect,
    pins: Vec<(String, String, Pin)>,
    /// where its shapes lie in the cell's list
    shapes: std::ops::Range<usize>,
    /// the primitives inside it, for a ring: those it is drawn around and what they enclose
    encloses: Vec<String>,
}

fn error(placement: &place::Placement, line: usize, entry: &str, message: impl Into<String>) -> PlaceError {
    PlaceError { file: placement.file.clone(), line, entry: entry.to_string(), message: message.into() }
}

/// Draw every primitive, check the outlines, route the wires and label the ports.
pub fn assemble(placement: &place::Placement) -> Result<Cell, PlaceError> {
    let mut shapes = Vec::new();
    let mut instances = Vec::new();
    let mut placed: Vec<(String, Placed)> = Vec::new();

    for primitive in &placement.primitives {
        let entry = format!("primitive {}", primitive.name);
        let around = primitive.params.around();
        let (drawn, transform, encloses) = if around.is_empty() {
            let drawn = primitive.params.draw().expect("a primitive that is not a ring draws in its own frame");
            let transform = Transform::new(&drawn.outline, primitive.orientation, primitive.origin);
            (drawn, transform, Vec::new())
        } else {
            let mut encloses = Vec::new();
            let mut enclosed = Vec::new();
            for name in around {
                let (_, inner) = placed.iter().find(|(other, _)| other == name).expect("the reader checks that a ring's primitives are placed above it");
                encloses.push(name.clone());
                encloses.extend(inner.encloses.iter().cloned());
                enclosed.extend(shapes[inner.shapes.clone()].iter().cloned());
            }
            let drawn = primitive.params.draw_around(&enclosed).expect("a ring draws around its primitives");
            (drawn, Transform::identity(), encloses)
        };
        let outline = transform.rect(&drawn.outline);
        let clash = placed.iter().find(|(other, at)| at.outline.overlaps(&outline) && !encloses.contains(other) && !at.encloses.contains(&primitive.name));
        if let Some((other, _)) = clash {
            return Err(error(placement, primitive.line, &entry, format!("its outline overlaps the outline of {}", other)));
        }
        let first = shapes.len();
        for shape in &drawn.shapes {
            let net = shape.net.as_ref().map(|pin| primitive.nets[pin].clone());
            shapes.push(Shape { layer: shape.layer, rect: transform.rect(&shape.rect), net });
        }
        let pins = drawn
            .pins
            .iter()
            .map(|pin| (pin.name.clone(), primitive.nets[&pin.name].clone(), Pin { name: pin.name.clone(), layer: pin.layer, rect: transform.rect(&pin.rect) }))
            .collect();
        for element in &drawn.devices {
            instances.push(netlist::Instance {
                name: format!("X{}{}", primitive.name, element.suffix),
                // a terminal that starts with '_' is a net of the primitive's own, such as the node between two
                // series strips, and is named after the primitive
                nets: element
                    .terminals
                    .iter()
                    .map(|pin| if pin.starts_with('_') { format!("{}{}", primitive.name, pin) } else { primitive.nets[pin].clone() })
                    .collect(),
                model: element.model.to_string(),
                params: element.params.clone(),
            });
        }
        placed.push((primitive.name.clone(), Placed { outline, pins, shapes: first..shapes.len(), encloses }));
    }

    // placed cells, built first; their shapes stay in their own cell, and a flat copy serves the checks here
    let mut children = Vec::new();
    let mut foreign: Vec<Shape> = Vec::new();
    for child in &placement.children {
        let entry = format!("primitive {}", child.name);
        let built = assemble(&child.placement)?;
        let transform = Transform::new(&built.outline, child.orientation, child.origin);
        let outline = transform.rect(&built.outline);
        if let Some((other, _)) = placed.iter().find(|(_, at)| at.outline.overlaps(&outline)) {
            return Err(error(placement, child.line, &entry, format!("its outline overlaps the outline of {}", other)));
        }
        let pins = built
            .pins
            .iter()
            .map(|pin| (pin.name.clone(), child.nets[&pin.name].clone(), Pin { name: pin.name.clone(), layer: pin.layer, rect: transform.rect(&pin.rect) }))
            .collect();
        instances.push(netlist::Instance {
            name: format!("X{}", child.name),
            nets: built.ports.iter().map(|port| child.nets[port].clone()).collect(),
            model: built.name.clone(),
            params: Vec::new(),
        });
        let child = Placement { name: child.name.clone(), cell: built, transform, nets: child.nets.clone() };
        foreign.extend(child.flat_shapes());
        placed.push((child.name.clone(), Placed { outline, pins, shapes: shapes.len()..shapes.len(), encloses: Vec::new() }));
        children.push(child);
    }

    // wires and their vias
    for wire in &placement.wires {
        let entry = format!("wire {}", wire.index);
        let half = wire.width / 2;
        let mut segments = Vec::new();
        for pair in wire.path.windows(2) {
            let rect = Rect::new(
                pair[0].0.min(pair[1].0) - half,
                pair[0].1.min(pair[1].1) - half,
                pair[0].0.max(pair[1].0) - half + wire.width,
                pair[0].1.max(pair[1].1) - half + wire.width,
            );
            segments.push(rect);
        }
        for &(x, y) in [wire.path[0], *wire.path.last().unwrap()].iter() {
            let landing =
                placed.iter().flat_map(|(owner, placed)| placed.pins.iter().map(move |pin| (owner, pin))).find(|(_, (_, _, pin))| pin.rect.contains(x, y));
            let Some((owner, (pin_name, net, pin))) = landing else {
                return Err(error(placement, wire.line, &entry, format!("its end at ({}, {}) lies on no pin", tech::um(x), tech::um(y))));
            };
            if net != &wire.net {
                return Err(error(
                    placement,
                    wire.line,
                    &entry,
                    format!("pin {}.{} is on net {}, so it can't also take net {}: a pin used by two nets", owner, pin_name, net, wire.net),
                ));
            }
            let end = Rect::centred(x, y, wire.width, wire.width);
            let landing = Rect::new(end.x0.max(pin.rect.x0), end.y0.max(pin.rect.y0), end.x1.min(pin.rect.x1), end.y1.min(pin.rect.y1));
            stack(&mut shapes, pin.layer, wire.metal.layer, landing, &wire.net).map_err(|message| error(placement, wire.line, &entry, message))?;
        }
        for rect in segments {
            let crossed = shapes
                .iter()
                .chain(foreign.iter())
                .find(|shape| shape.layer == wire.metal.layer && shape.rect.overlaps(&rect) && shape.net.as_ref().is_some_and(|net| net != &wire.net));
            if let Some(shape) = crossed {
                return Err(error(
                    placement,
                    wire.line,
                    &entry,
                    format!("it crosses metal of net {} on {}, a short", shape.net.as_deref().unwrap_or(""), wire.metal.layer.name),
                ));
            }
            shapes.push(Shape { layer: wire.metal.layer, rect, net: Some(wire.net.clone()) });
        }
    }

    // port labels on the first pin of each port
    let mut labels = Vec::new();
    for port in &placement.ports {
        let pin = placed.iter().flat_map(|(_, placed)| placed.pins.iter()).find(|(_, net, _)| net == port);
        let Some((_, _, pin)) = pin else {
            return Err(error(placement, placement.ports_line, "top level", format!("port {} is on no pin", port)));
        };
        let (x, y) = pin.rect.centre();
        labels.push(Label { text: port.clone(), layer: Layer { name: "text", number: pin.layer.number, datatype: tech::TEXT_DATATYPE }, x, y });
    }
    for net in &placement.nets {
        if !placed.iter().any(|(_, placed)| placed.pins.iter().any(|(_, on, _)| on == net)) {
            return Err(error(placement, placement.nets_line, "top level", format!("net {} is on no pin", net)));
        }
    }

    let outline = bounds(placed.iter().map(|(_, placed)| &placed.outline)).unwrap_or_else(|| Rect::new(0, 0, 0, 0));
    if placed.is_empty() {
        return Err(error(placement, placement.ports_line, "top level", "the cell places no primitive"));
    }
    // the cell's frame starts at its outline, so that the GDS and the LEF (ORIGIN 0 0) line up; a ring drawn
    // around a primitive at the origin reaches below and left of it
    let (dx, dy) = (-outline.x0, -outline.y0);
    for shape in &mut shapes {
        shape.rect = shape.rect.moved(dx, dy);
    }
    for label in &mut labels {
        label.x += dx;
        label.y += dy;
    }
    for child in &mut children {
        child.transform.dx += dx;
        child.transform.dy += dy;
    }
    let pins = placed
        .iter()
        .flat_map(|(_, placed)| placed.pins.iter())
        .filter(|(_, net, _)| placement.ports.contains(net))
        .map(|(_, net, pin)| Pin { name: net.clone(), layer: pin.layer, rect: pin.rect.moved(dx, dy) })
        .collect();
    let outline = outline.moved(dx, dy);
    Ok(Cell {
        name: placement.cell.clone(),
        source: placement.file.clone(),
        ports: placement.ports.clone(),
        outline,
        shapes,
        labels,
        instances,
        children,
        pins,
    })
}

/// Vias from one metal to another over `area`, with the metal of each level between.
fn stack(shapes: &mut Vec<Shape>, from: Layer, to: Layer, area: Rect, net: &str) -> Result<(), String> {
    let level = |layer: Layer| tech::metal_of(layer).map(|metal| metal.level).ok_or_else(|| format!("{} is no routing metal", layer.name));
    let (a, b) = (level(from)?, level(to)?);
    let (low, high) = (a.min(b), a.max(b));
    for current in low..high {
        let metal = &METALS[current as usize - 1];
        let cut_layer = metal.via_up.expect("a metal below another has a via up");
        let (size, space, _, endcap) = tech::via_rules(current);
        let (_, endcap_above) = tech::via_cover_above(current);
        let margin = endcap.nm.max(endcap_above.nm);
        let inner = area.grow(-margin);
        if inner.width() < size.nm || inner.height() < size.nm {
            return Err(format!("the landing on {} is too small for a {} of {} um", metal.layer.name, cut_layer.name, tech::um(size.nm)));
        }
        let pitch = size.nm + space.nm;
        let columns = (inner.width() - size.nm) / pitch + 1;
        let rows = (inner.height() - size.nm) / pitch + 1;
        let x0 = inner.x0 + ((inner.width() - (columns * pitch - space.nm)) / 2 / tech::GRID) * tech::GRID;
        let y0 = inner.y0 + ((inner.height() - (rows * pitch - space.nm)) / 2 / tech::GRID) * tech::GRID;
        for column in 0..columns {
            for row in 0..rows {
                let (x, y) = (x0 + column * pitch, y0 + row * pitch);
                shapes.push(Shape { layer: cut_layer, rect: Rect::new(x, y, x + size.nm, y + size.nm), net: None });
            }
        }
        if current > low {
            shapes.push(Shape { layer: metal.layer, rect: area, net: Some(net.to_string()) });
        }
    }
    Ok(())
}
