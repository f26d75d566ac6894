use chrono::NaiveDate;
use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits};

use crate::geom::{Orientation, Transform};
use crate::Cell;

/// The GDS reflection about x (applied first) and counter-clockwise angle of an orientation.
pub fn strans(orientation: Orientation) -> (bool, f64) {
    match orientation {
        Orientation::R0 => (false, 0.0),
        Orientation::R90 => (false, 90.0),
        Orientation::R180 => (false, 180.0),
        Orientation::R270 => (false, 270.0),
        Orientation::MX => (true, 0.0),
        Orientation::MY => (true, 180.0),
        Orientation::MXR90 => (true, 90.0),
        Orientation::MYR90 => (true, 270.0),
    }
}

fn structure(cell: &Cell, dates: &GdsDateTimes) -> GdsStruct {
    let mut top = GdsStruct::new(cell.name.clone());
    top.dates = dates.clone();
    let point = |x: i64, y: i64| GdsPoint::new(x as i32, y as i32);
    for shape in &cell.shapes {
        let rect = shape.rect;
        top.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: shape.layer.number,
            datatype: shape.layer.datatype,
            xy: vec![point(rect.x0, rect.y0), point(rect.x1, rect.y0), point(rect.x1, rect.y1), point(rect.x0, rect.y1), point(rect.x0, rect.y0)],
            ..Default::default()
        }));
    }
    for child in &cell.children {
        top.elems.push(GdsElement::GdsStructRef(reference(&child.cell.name, &child.transform)));
    }
    for label in &cell.labels {
        top.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: label.layer.number,
            texttype: label.layer.datatype,
            xy: point(label.x, label.y),
            ..Default::default()
        }));
    }
    top
}

fn reference(name: &str, transform: &Transform) -> GdsStructRef {
    let (reflected, angle) = strans(transform.orientation);
    let turned = reflected || angle != 0.0;
    GdsStructRef {
        name: name.to_string(),
        xy: GdsPoint::new(transform.dx as i32, transform.dy as i32),
        strans: turned.then(|| GdsStrans { reflected, abs_mag: false, abs_angle: false, mag: None, angle: (angle != 0.0).then_some(angle) }),
        ..Default::default()
    }
}

/// One structure per cell, the placed cells first, each referenced where it sits; 1 nm database unit, with fixed
/// dates so that two builds give the same bytes.
pub fn write(cell: &Cell) -> Result<Vec<u8>, String> {
    let fixed = NaiveDate::from_ymd_opt(2000, 1, 1).and_then(|day| day.and_hms_opt(0, 0, 0)).expect("a valid date");
    let dates = GdsDateTimes { modified: fixed, accessed: fixed };
    let mut library = GdsLibrary::new("basalt_weave");
    library.dates = dates.clone();
    library.units = GdsUnits::new(1e-3, 1e-9);
    for child in cell.descendants() {
        library.structs.push(structure(child, &dates));
    }
    library.structs.push(structure(cell, &dates));
    let mut bytes = Vec::new();
    library.write(&mut bytes).map_err(|error| format!("cannot write GDS: {:?}", error))?;
    Ok(bytes)
}
