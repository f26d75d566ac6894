use std::collections::BTreeMap;

use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape,
};

use crate::geom::{Rect, Shape};
use crate::tech::metal_of;
use crate::Cell;

fn decimal(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3)
}

fn layers<'a>(shapes: impl Iterator<Item = &'a Shape>) -> Vec<LefLayerGeometries> {
    let mut by_layer: BTreeMap<(u8, &str), Vec<Rect>> = BTreeMap::new();
    for shape in shapes {
        let metal = metal_of(shape.layer).expect("only metal is abstracted");
        by_layer.entry((metal.level, metal.layer.name)).or_default().push(shape.rect);
    }
    by_layer
        .into_iter()
        .map(|((_, name), mut rects)| {
            rects.sort();
            rects.dedup();
            LefLayerGeometries {
                layer_name: name.to_string(),
                geometries: rects
                    .into_iter()
                    .map(|rect| {
                        LefGeometry::Shape(LefShape::Rect(LefPoint::new(decimal(rect.x0), decimal(rect.y0)), LefPoint::new(decimal(rect.x1), decimal(rect.y1))))
                    })
                    .collect(),
                ..Default::default()
            }
        })
        .collect()
}

/// A block abstract: each port a pin with all the metal of its net, every other metal as obstruction.
pub fn write(cell: &Cell) -> Result<String, String> {
    let flat = cell.flat_shapes();
    let metal: Vec<&Shape> = flat.iter().filter(|shape| metal_of(shape.layer).is_some()).collect();
    let mut block = LefMacro::new(cell.name.clone());
    block.class = Some(LefMacroClass::Block { tp: None });
    block.origin = Some(LefPoint::new(decimal(-cell.outline.x0), decimal(-cell.outline.y0)));
    block.size = Some((decimal(cell.outline.width()), decimal(cell.outline.height())));
    for port in &cell.ports {
        let usage = match port.as_str() {
            "vdd" => LefPinUse::Power,
            "vss" | "sub" => LefPinUse::Ground,
            _ => LefPinUse::Signal,
        };
        block.pins.push(LefPin {
            name: port.clone(),
            direction: Some(LefPinDirection::Inout),
            use_: Some(usage),
            ports: vec![LefPort { layers: layers(metal.iter().copied().filter(|shape| shape.net.as_deref() == Some(port.as_str()))), ..Default::default() }],
            ..Default::default()
        });
    }
    block.obs = layers(metal.iter().copied().filter(|shape| !shape.net.as_ref().is_some_and(|net| cell.ports.contains(net))));
    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.macros.push(block);
    library.to_string().map_err(|error| format!("cannot write LEF: {:?}", error))
}
