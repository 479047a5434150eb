//! Cells with their views

use crate::geometry::{Orientation, Rect};
use crate::tech::{Layer, Nm};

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

/// A drawn rectangle, on the drawing purpose unless it marks a device's pin.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub struct Shape {
    pub layer: Layer,
    pub purpose: i16,
    pub rect: Rect,
}

/// A text that marks a device for the kit's LVS deck, not a port.
#[derive(Debug, Clone, PartialEq, Eq, Hash)]
pub struct Text {
    pub layer: Layer,
    pub purpose: i16,
    pub x: i64,
    pub y: i64,
    pub string: String,
}

/// A pin: a drawn metal rectangle that carries a port's label.
#[derive(Debug, Clone, PartialEq, Eq, Hash)]
pub struct Pin {
    pub port: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// A signal route: its centre line on one metal, corners at right angles, for the cell's own extraction.
#[derive(Debug, Clone, PartialEq, Eq, Hash)]
pub struct Route {
    pub name: String,
    pub layer: Layer,
    pub width: Nm,
    pub points: Vec<(Nm, Nm)>,
}

impl Route {
    /// Length of the centre line, nm.
    pub fn length(&self) -> Nm {
        self.points
            .windows(2)
            .map(|pair| (pair[1].0 - pair[0].0).abs() + (pair[1].1 - pair[0].1).abs())
            .sum()
    }
}

/// Where a placed cell's port meets the cell that holds it: a point on that cell's metal, or a net by name.
#[derive(Debug, Clone, PartialEq, Eq, Hash)]
pub enum PinAt {
    Point(Layer, Nm, Nm),
    Net(String),
}

/// A signed-off cell drawn into another cell, for an extraction that stitches in the cell's own netlist.
#[derive(Debug, Clone, PartialEq, Eq, Hash)]
pub struct Placement {
    /// Instance name in the holding cell's schematic.
    pub name: String,
    pub cell: String,
    pub outline: Rect,
    pub pins: Vec<(String, PinAt)>,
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
    pub texts: Vec<Text>,
    pub schematic: Subcircuit,
    /// Subcircuits that the schematic instantiates, written ahead of it.
    pub subcircuits: Vec<Subcircuit>,
    /// Signal routes drawn between the cell's parts, for its own extraction.
    pub routes: Vec<Route>,
    /// Signed-off cells drawn into this one, for its own extraction.
    pub placements: Vec<Placement>,
}

impl Cell {
    /// Start a cell with no shapes.
    pub fn new(name: &str, ports: Vec<Port>, schematic: Subcircuit) -> Cell {
        Cell {
            name: name.to_string(),
            ports,
            shapes: Vec::new(),
            pins: Vec::new(),
            texts: Vec::new(),
            schematic,
            subcircuits: Vec::new(),
            routes: Vec::new(),
            placements: Vec::new(),
        }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.add_marked(layer, crate::tech::purpose::DRAWING, rect);
    }

    pub fn add_marked(&mut self, layer: Layer, purpose: i16, rect: Rect) {
        self.shapes.push(Shape {
            layer,
            purpose,
            rect,
        });
    }

    pub fn add_text(&mut self, layer: Layer, purpose: i16, x: i64, y: i64, string: &str) {
        self.texts.push(Text {
            layer,
            purpose,
            x,
            y,
            string: string.to_string(),
        });
    }

    /// Copy every shape, pin and text of another cell, moved by an offset, with its ports renamed.
    pub fn place(&mut self, other: &Cell, dx: i64, dy: i64, rename: impl Fn(&str) -> String) {
        self.place_oriented(other, Orientation::R0, dx, dy, rename);
    }

    /// Copy every shape, pin and text of another cell, turned or mirrored about its origin and then moved.
    pub fn place_oriented(
        &mut self,
        other: &Cell,
        orientation: Orientation,
        dx: i64,
        dy: i64,
        rename: impl Fn(&str) -> String,
    ) {
        for shape in &other.shapes {
            let rect = shape.rect.oriented(orientation).translated(dx, dy);
            self.add_marked(shape.layer, shape.purpose, rect);
        }
        for pin in &other.pins {
            self.pins.push(Pin {
                port: rename(&pin.port),
                layer: pin.layer,
                rect: pin.rect.oriented(orientation).translated(dx, dy),
            });
        }
        for text in &other.texts {
            let (x, y) = orientation.apply(text.x, text.y);
            self.texts.push(Text {
                x: x + dx,
                y: y + dy,
                ..text.clone()
            });
        }
    }

    /// Draw a route's metal along its centre line and record it.
    pub fn add_route(&mut self, name: &str, layer: Layer, width: Nm, points: &[(Nm, Nm)]) {
        for pair in points.windows(2) {
            let ((xa, ya), (xb, yb)) = (pair[0], pair[1]);
            let half = width / 2;
            self.add(
                layer,
                Rect::new(
                    xa.min(xb) - half,
                    ya.min(yb) - half,
                    xa.max(xb) + half,
                    ya.max(yb) + half,
                ),
            );
        }
        self.routes.push(Route {
            name: name.to_string(),
            layer,
            width,
            points: points.to_vec(),
        });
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

    /// Rectangles drawn on a layer, in drawing order, without the marks of a device's pins.
    pub fn drawn_on(&self, layer: Layer) -> Vec<Rect> {
        self.shapes
            .iter()
            .filter(|shape| shape.layer == layer && shape.purpose == crate::tech::purpose::DRAWING)
            .map(|shape| shape.rect)
            .collect()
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
        for text in &mut self.texts {
            text.x += dx;
            text.y += dy;
        }
        for route in &mut self.routes {
            for point in &mut route.points {
                point.0 += dx;
                point.1 += dy;
            }
        }
        for placement in &mut self.placements {
            placement.outline = placement.outline.translated(dx, dy);
            for (_, at) in &mut placement.pins {
                if let PinAt::Point(_, x, y) = at {
                    *x += dx;
                    *y += dy;
                }
            }
        }
    }
}
