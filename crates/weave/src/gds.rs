use chrono::NaiveDate;
use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

use crate::Cell;

/// One flat structure, 1 nm database unit, with fixed dates so that two builds give the same bytes.
pub fn write(cell: &Cell) -> Result<Vec<u8>, String> {
    let fixed = NaiveDate::from_ymd_opt(2000, 1, 1).and_then(|day| day.and_hms_opt(0, 0, 0)).expect("a valid date");
    let dates = GdsDateTimes { modified: fixed, accessed: fixed };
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
    for label in &cell.labels {
        top.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: label.layer.number,
            texttype: label.layer.datatype,
            xy: point(label.x, label.y),
            ..Default::default()
        }));
    }
    let mut library = GdsLibrary::new("basalt_weave");
    library.dates = dates;
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(top);
    let mut bytes = Vec::new();
    library.write(&mut bytes).map_err(|error| format!("cannot write GDS: {:?}", error))?;
    Ok(bytes)
}
