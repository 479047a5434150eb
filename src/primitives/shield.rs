//! Grounded shield under a spiral

use crate::cell::{Cell, Direction, Port, PortUse, Subcircuit};
use crate::geometry::Rect;
use crate::primitives::{ParameterError, halvable, within};
use crate::tech::*;

const CELL: &str = "shield";

/// Width of the Metal1 frame that ties every strip to VSS.
pub const FRAME_WIDTH: Nm = 2_000;

/// Width of the p+ substrate tap under the middle of the frame.
pub const TAP_WIDTH: Nm = 300;

/// Overlap of two shields tiled side by side: one frame side.
pub const FRAME_OVERLAP: Nm = FRAME_WIDTH;

/// Parameters of the shield.
#[derive(Debug, Clone, PartialEq, Eq, Hash)]
pub struct Shield {
    /// Side of the square outline inside the frame, nm.
    pub side_nm: Nm,
    /// Width of each Metal1 strip, nm.
    pub strip_nm: Nm,
    /// Gap between strips, and between strips of neighbouring quadrants, nm.
    pub gap_nm: Nm,
}

impl Default for Shield {
    fn default() -> Shield {
        Shield {
            side_nm: 89_000,
            strip_nm: 1_000,
            gap_nm: 500,
        }
    }
}

impl Shield {
    fn check(&self) -> Result<(), ParameterError> {
        within(CELL, "side_nm", self.side_nm, 10_000, 400_000)?;
        within(CELL, "strip_nm", self.strip_nm, M1_A.value, 5_000)?;
        within(CELL, "gap_nm", self.gap_nm, M1_E.value, 5_000)?;
        for (parameter, value) in [
            ("side_nm", self.side_nm),
            ("strip_nm", self.strip_nm),
            ("gap_nm", self.gap_nm),
        ] {
            halvable(CELL, parameter, value)?;
        }
        Ok(())
    }

    /// Ports in schematic order.
    pub fn ports() -> Vec<Port> {
        vec![Port::new("VSS", Direction::InOut, PortUse::Ground)]
    }

    /// The shield's subcircuit, which holds no device.
    pub fn schematic(&self) -> Subcircuit {
        Subcircuit {
            name: CELL.to_string(),
            ports: vec!["VSS".to_string()],
            comments: vec![
                format!(
                    "Grounded shield of Metal1 strips, {} um wide with {} um gaps, inside a {} um square",
                    self.strip_nm as f64 / 1000.0,
                    self.gap_nm as f64 / 1000.0,
                    self.side_nm as f64 / 1000.0
                ),
                "The strips run across the current of the spiral above and hang from a frame cut once, so no metal loop closes".to_string(),
                "The frame sits on a p+ substrate tap, so the shield holds no device".to_string(),
            ],
            lines: Vec::new(),
        }
    }

    /// Build the shield alone with all its views.
    pub fn generate(&self) -> Result<Cell, ParameterError> {
        self.check()?;
        let mut cell = Cell::new(CELL, Shield::ports(), self.schematic());
        self.draw(&mut cell, 0, 0);
        cell.normalise();
        Ok(cell)
    }

    /// Draw the shield into a cell, its outline's lower left corner at (x, y).
    pub fn draw(&self, cell: &mut Cell, x: Nm, y: Nm) {
        let side = self.side_nm;
        let middle = side / 2;
        let cut = self.gap_nm;

        // Frame, cut once at the middle of the bottom side
        let frame = [
            Rect::new(-FRAME_WIDTH, -FRAME_WIDTH, middle - cut / 2, 0),
            Rect::new(middle + cut / 2, -FRAME_WIDTH, side + FRAME_WIDTH, 0),
            Rect::new(-FRAME_WIDTH, -FRAME_WIDTH, 0, side + FRAME_WIDTH),
            Rect::new(side, -FRAME_WIDTH, side + FRAME_WIDTH, side + FRAME_WIDTH),
            Rect::new(-FRAME_WIDTH, side, side + FRAME_WIDTH, side + FRAME_WIDTH),
        ];
        for piece in frame {
            cell.add_pin("VSS", Layer::Metal1, piece.translated(x, y));
        }

        // Substrate tap under the middle of the frame, cut with it
        let inset = (FRAME_WIDTH - TAP_WIDTH) / 2;
        let low = -FRAME_WIDTH + inset;
        let high = side + inset;
        let taps = [
            Rect::new(low, low, middle - cut / 2, low + TAP_WIDTH),
            Rect::new(middle + cut / 2, low, high + TAP_WIDTH, low + TAP_WIDTH),
            Rect::new(low, low, low + TAP_WIDTH, high + TAP_WIDTH),
            Rect::new(high, low, high + TAP_WIDTH, high + TAP_WIDTH),
            Rect::new(low, high, high + TAP_WIDTH, high + TAP_WIDTH),
        ];
        for tap in taps {
            let tap = tap.translated(x, y);
            cell.add(Layer::Activ, tap);
            cell.add(Layer::PSd, tap.grown(PSD_C1.value));
        }

        // Keep the bottom and top taps' contacts clear of the upright sides' contacts
        let clear = CNT_C.value + CNT_A.value + CNT_B.value;
        let contact_areas = [
            Rect::new(
                low + clear,
                low,
                middle - cut / 2 - CNT_B.value,
                low + TAP_WIDTH,
            ),
            Rect::new(
                middle + cut / 2 + CNT_B.value,
                low,
                high - CNT_B.value,
                low + TAP_WIDTH,
            ),
            Rect::new(low, low, low + TAP_WIDTH, high + TAP_WIDTH),
            Rect::new(high, low, high + TAP_WIDTH, high + TAP_WIDTH),
            Rect::new(low + clear, high, high - CNT_B.value, high + TAP_WIDTH),
        ];
        for area in contact_areas {
            cell.add_cut_array(
                Layer::Cont,
                area.translated(x, y),
                CNT_C.value,
                CNT_A.value,
                CNT_B.value,
                CNT_B.value,
            );
        }

        // Strips, in four quadrants split by the outline's diagonals
        for strip in self.strips() {
            cell.add(Layer::Metal1, strip.translated(x, y));
        }
    }

    /// Strips of the four quadrants, in outline coordinates, each reaching into its frame side.
    pub fn strips(&self) -> Vec<Rect> {
        let side = self.side_nm;
        let width = self.strip_nm;
        let gap = self.gap_nm;
        let pitch = width + gap;
        let middle = side / 2;
        let mut strips = Vec::new();

        // Place strips in mirrored pairs about the middle, a gap on the middle line
        let mut near = middle + gap / 2;
        while near + width <= side - gap {
            let far = near + width;
            let mirrored_near = side - far;
            for (low, high) in [(near, far), (mirrored_near, mirrored_near + width)] {
                // Stop each strip one gap short of the quadrant's diagonal
                let reach = low.min(side - high) - gap;
                if reach < width {
                    continue;
                }
                strips.push(Rect::new(low, -FRAME_WIDTH, high, reach));
                strips.push(Rect::new(low, side - reach, high, side + FRAME_WIDTH));
                strips.push(Rect::new(-FRAME_WIDTH, low, reach, high));
                strips.push(Rect::new(side - reach, low, side + FRAME_WIDTH, high));
            }
            near += pitch;
        }
        strips
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geometry::holes;
    use crate::primitives::assert_refused;

    fn refused(shield: Shield, parameter: &str) {
        assert_refused(&shield, shield.generate(), parameter);
    }

    #[test]
    fn default_shield_is_drawn_with_one_port() {
        let cell = Shield::default().generate().unwrap();
        assert_eq!(cell.schematic.ports, vec!["VSS"]);
        assert!(cell.schematic.lines.is_empty());
        let strips = Shield::default().strips();
        println!("{} strips", strips.len());
        assert!(strips.len() > 100);
    }

    #[test]
    fn no_metal_or_tap_loop_closes() {
        let cell = Shield::default().generate().unwrap();
        for layer in [Layer::Metal1, Layer::Activ] {
            let count = holes(&cell.drawn_on(layer));
            println!("{} holes in {}", count, layer.name());
            assert_eq!(count, 0, "{} forms a closed loop", layer.name());
        }
    }

    #[test]
    fn a_closed_frame_would_be_caught() {
        let shield = Shield::default();
        let mut rects = shield.generate().unwrap().drawn_on(Layer::Metal1);
        let bounds = rects.iter().fold(rects[0], |all, rect| all.union(rect));
        rects.push(Rect::new(
            bounds.x0,
            bounds.y0,
            bounds.x1,
            bounds.y0 + FRAME_WIDTH,
        ));
        assert!(holes(&rects) > 0);
    }

    #[test]
    fn strips_of_neighbouring_quadrants_keep_a_gap() {
        let shield = Shield::default();
        let strips = shield.strips();
        for (index, a) in strips.iter().enumerate() {
            for b in &strips[index + 1..] {
                let apart_x = (b.x0 - a.x1).max(a.x0 - b.x1);
                let apart_y = (b.y0 - a.y1).max(a.y0 - b.y1);
                assert!(
                    apart_x >= shield.gap_nm || apart_y >= shield.gap_nm,
                    "{a:?} and {b:?} are closer than a gap"
                );
            }
        }
    }

    #[test]
    fn parameters_just_past_each_bound_are_refused() {
        let sized = |side_nm, strip_nm, gap_nm| Shield {
            side_nm,
            strip_nm,
            gap_nm,
        };
        refused(sized(9_990, 1_000, 500), "side_nm");
        refused(sized(400_010, 1_000, 500), "side_nm");
        refused(sized(89_000, 150, 500), "strip_nm");
        refused(sized(89_000, 5_010, 500), "strip_nm");
        refused(sized(89_000, 1_000, 210), "gap_nm");
        refused(sized(89_000, 1_000, 505), "gap_nm");
        assert!(sized(89_000, 160, 220).generate().is_ok());
        assert!(sized(10_000, 5_000, 5_000).generate().is_ok());
    }
}
