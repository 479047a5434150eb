//! GDS writer

use chrono::NaiveDate;
use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits,
};

use crate::cell::Cell;
use crate::geometry::Rect;
use crate::tech::purpose;

/// Stamp every file with the same date, so that a rebuild gives the same bytes.
fn fixed_dates() -> GdsDateTimes {
    let epoch = NaiveDate::from_ymd_opt(1970, 1, 1)
        .and_then(|date| date.and_hms_opt(0, 0, 0))
        .expect("the epoch is a valid date");
    GdsDateTimes {
        modified: epoch,
        accessed: epoch,
    }
}

fn boundary(layer: i16, datatype: i16, rect: &Rect) -> GdsElement {
    let point = |x: i64, y: i64| GdsPoint::new(x as i32, y as i32);
    GdsElement::GdsBoundary(GdsBoundary {
        layer,
        datatype,
        xy: vec![
            point(rect.x0, rect.y0),
            point(rect.x1, rect.y0),
            point(rect.x1, rect.y1),
            point(rect.x0, rect.y1),
            point(rect.x0, rect.y0),
        ],
        ..Default::default()
    })
}

fn text(layer: i16, texttype: i16, x: i64, y: i64, string: &str) -> GdsElement {
    GdsElement::GdsTextElem(GdsTextElem {
        string: string.to_string(),
        layer,
        texttype,
        xy: GdsPoint::new(x as i32, y as i32),
        ..Default::default()
    })
}

/// Build the GDS structure of one cell.
pub fn structure(cell: &Cell) -> GdsStruct {
    let mut structure = GdsStruct::new(cell.name.clone());
    structure.dates = fixed_dates();

    // Shapes
    for shape in &cell.shapes {
        structure
            .elems
            .push(boundary(shape.layer.number(), shape.purpose, &shape.rect));
    }

    // Device texts
    for mark in &cell.texts {
        structure.elems.push(text(
            mark.layer.number(),
            mark.purpose,
            mark.x,
            mark.y,
            &mark.string,
        ));
    }

    // Pins and their labels
    for pin in &cell.pins {
        let layer = pin.layer.number();
        let (x, y) = (pin.rect.centre_x(), pin.rect.centre_y());
        structure
            .elems
            .push(boundary(layer, purpose::PIN, &pin.rect));
        structure
            .elems
            .push(text(layer, purpose::PIN, x, y, &pin.port));
        structure
            .elems
            .push(text(layer, purpose::TEXT, x, y, &pin.port));
    }
    structure
}

/// Build a library that holds one cell, in 1 nm database units.
pub fn library(cell: &Cell) -> GdsLibrary {
    let mut library = GdsLibrary::new(cell.name.clone());
    library.dates = fixed_dates();
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(structure(cell));
    library
}
