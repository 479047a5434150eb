//! Cells with their views

use crate::geometry::Rect;
use crate::tech::Layer;

/// Signal direction of a port, as LEF states it.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Direction {
    Input,
    Output,
    InOut,
}

/// What a port carries, as LEF states it.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum PortUse {
    Signal,
    Analog,
    Power,
    Ground,
}

/// One port of a cell.
#[derive(Debug, Clone, PartialEq, Eq, Hash)]
pub struct Port {
    pub name: String,
    pub direction: Direction,
    pub port_use: PortUse,
}

impl Port {
    pub fn new(name: &str, direction: Direction, port_use: PortUse) -> Port {
        Port {
            name: name.to_string(),
            direction,
            port_use,
        }
    }
}

/// A drawn rectangle.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

/// A pin: a drawn metal rectangle that carries a port's label.
#[derive(Debug, Clone, PartialEq, Eq, Hash)]
pub struct Pin {
    pub port: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// A SPICE subcircuit written from a cell's parameters.
#[derive(Debug, Clone, PartialEq, Eq, Hash)]
pub struct Subcircuit {
    pub name: String,
    pub ports: Vec<String>,
    pub comments: Vec<String>,
    pub lines: Vec<String>,
}

/// One generated cell: its schematic, its layout and the facts its LEF needs.
#[derive(Debug, Clone, PartialEq, Eq, Hash)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<Port>,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    pub schematic: Subcircuit,
    /// Subcircuits that the schematic instantiates, written ahead of it.
    pub subcircuits: Vec<Subcircuit>,
}

impl Cell {
    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }

    /// Draw a pin's metal and record the pin.
    pub fn add_pin(&mut self, port: &str, layer: Layer, rect: Rect) {
        self.add(layer, rect);
        self.pins.push(Pin {
            port: port.to_string(),
            layer,
            rect,
        });
    }

    /// Fill an area with square cuts, kept `enclosure` inside its edges, spaced `space_x` across and `space_y` up.
    pub fn add_cut_array(
        &mut self,
        layer: Layer,
        area: Rect,
        enclosure: i64,
        size: i64,
        space_x: i64,
        space_y: i64,
    ) {
        for y in crate::geometry::cut_row(area.y0 + enclosure, area.y1 - enclosure, size, space_y) {
            for x in
                crate::geometry::cut_row(area.x0 + enclosure, area.x1 - enclosure, size, space_x)
            {
                self.add(layer, Rect::new(x, y, x + size, y + size));
            }
        }
    }

    /// Bounding box of every shape.
    pub fn bounds(&self) -> Rect {
        let mut shapes = self.shapes.iter();
        let first = shapes
            .next()
            .map(|shape| shape.rect)
            .unwrap_or(Rect::new(0, 0, 0, 0));
        shapes.fold(first, |bounds, shape| bounds.union(&shape.rect))
    }

    /// Move every shape and pin so that the bounding box starts at the origin.
    pub fn normalise(&mut self) {
        let bounds = self.bounds();
        let (dx, dy) = (-bounds.x0, -bounds.y0);
        for shape in &mut self.shapes {
            shape.rect = shape.rect.translated(dx, dy);
        }
        for pin in &mut self.pins {
            pin.rect = pin.rect.translated(dx, dy);
        }
    }
}
