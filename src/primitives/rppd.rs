//! rppd resistor

use crate::cell::Cell;
use crate::geometry::Rect;
use crate::spice::microns;
use crate::tech::*;

/// Head of the resistor: SalBlock to contact, the contact, and its GatPoly enclosure.
pub const HEAD: Nm = RPPD_C.value + CNT_A.value + CNT_D.value;

/// Enclosure of the poly by the resistor's pSD and EXTBlock.
pub const IMPLANT_ENCLOSURE: Nm = if RPPD_B.value > RPPD_D.value {
    RPPD_B.value
} else {
    RPPD_D.value
};

/// An rppd resistor of unsalicided p+ poly: a body between two contacted heads.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Rppd {
    /// Body length between the SalBlock edges, nm.
    pub length: Nm,
    /// Body width, nm.
    pub width: Nm,
}

/// Shapes of a drawn resistor that its cell routes to.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Drawn {
    /// GatPoly of the body and both heads.
    pub poly: Rect,
    /// The body, GatPoly under PolyRes and SalBlock.
    pub body: Rect,
    /// Head contacts, the left one first.
    pub contacts: [Rect; 2],
}

impl Rppd {
    /// The resistor of a resistance at the typical sheet resistance, its length snapped up to the grid.
    pub fn for_ohm(ohm: f64, width: Nm) -> Rppd {
        let width_m = width as f64 * 1e-9;
        let heads = 2.0 * RPPD_HEAD_OHM_M / width_m;
        let squares = (ohm - heads) / RPPD_SHEET_OHM;
        let length = snap_up((squares * (width_m + RPPD_WIDTH_BIAS_M) * 1e9).round() as Nm);
        Rppd { length, width }
    }

    /// Resistance at a sheet resistance, heads included, as the kit's model takes it.
    pub fn ohm(&self, sheet_ohm: f64) -> f64 {
        let width_m = self.width as f64 * 1e-9;
        sheet_ohm * (self.length as f64 * 1e-9) / (width_m + RPPD_WIDTH_BIAS_M)
            + 2.0 * RPPD_HEAD_OHM_M / width_m
    }

    /// Poly length from one head's end to the other's.
    pub fn poly_length(&self) -> Nm {
        self.length + 2 * HEAD
    }

    /// Schematic instance line, with the drawn body's size.
    pub fn instance(&self, name: &str, a: &str, b: &str, bulk: &str) -> String {
        format!(
            "{name} {a} {b} {bulk} rppd w={} l={}",
            microns(self.width),
            microns(self.length)
        )
    }

    /// Draw the resistor along x with the lower left corner of its poly at (x, y).
    ///
    /// The kit's KLayout LVS deck takes an rppd body only where PolyRes, EXTBlock, pSD and SalBlock
    /// overlap, and measures its length and width there, so PolyRes covers the body alone. Without it
    /// the deck reads the resistor as a poly wire.
    pub fn draw(&self, cell: &mut Cell, x: Nm, y: Nm) -> Drawn {
        let poly = Rect::new(x, y, x + self.poly_length(), y + self.width);
        let body = Rect::new(poly.x0 + HEAD, poly.y0, poly.x1 - HEAD, poly.y1);
        cell.add(Layer::GatPoly, poly);
        cell.add(Layer::PolyRes, body);

        // Implants over the whole poly, SalBlock over the body
        let implant = poly.grown(IMPLANT_ENCLOSURE);
        cell.add(Layer::PSd, implant);
        cell.add(Layer::ExtBlock, implant);
        cell.add(
            Layer::SalBlock,
            Rect::new(
                body.x0,
                body.y0 - SAL_C.value,
                body.x1,
                body.y1 + SAL_C.value,
            ),
        );

        // Contact each head at its outer end
        let contact_y = poly.centre_y() - CNT_A.value / 2;
        let left = Rect::new(
            poly.x0 + CNT_D.value,
            contact_y,
            poly.x0 + CNT_D.value + CNT_A.value,
            contact_y + CNT_A.value,
        );
        let right = left.translated(self.poly_length() - 2 * CNT_D.value - CNT_A.value, 0);
        cell.add(Layer::Cont, left);
        cell.add(Layer::Cont, right);
        Drawn {
            poly,
            body,
            contacts: [left, right],
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::{Cell, Subcircuit};

    fn empty_cell() -> Cell {
        Cell::new(
            "rppd_test",
            Vec::new(),
            Subcircuit {
                name: "rppd_test".to_string(),
                ports: Vec::new(),
                comments: Vec::new(),
                lines: Vec::new(),
            },
        )
    }

    #[test]
    fn resistance_holds_ten_kilohm_at_the_low_corner() {
        let resistor = Rppd::for_ohm(12_000.0, RPPD_A.value);
        let typical = resistor.ohm(RPPD_SHEET_OHM);
        assert!((typical - 12_000.0).abs() < 10.0, "typical {typical}");
        assert!(resistor.ohm(RPPD_SHEET_BCS_OHM) >= 10_000.0);
    }

    #[test]
    fn resistance_matches_a_hand_sum() {
        // 40 squares of 260 ohm plus two heads of 35e-6/0.5e-6 = 70 ohm
        let resistor = Rppd {
            length: 20_060,
            width: 500,
        };
        let ohm = resistor.ohm(260.0);
        let hand = 260.0 * 20.060 / 0.506 + 140.0;
        assert!((ohm - hand).abs() < 1e-6 * hand, "{ohm} against {hand}");
    }

    #[test]
    fn length_for_a_resistance_is_on_the_grid() {
        for ohm in [300.0, 2_500.0, 12_000.0, 20_000.0] {
            let resistor = Rppd::for_ohm(ohm, 1_000);
            assert_eq!(resistor.length % GRID, 0, "{ohm} ohm");
            let error = (resistor.ohm(RPPD_SHEET_OHM) - ohm).abs();
            assert!(error < 0.01 * ohm, "{ohm} ohm drawn as {resistor:?}");
        }
    }

    #[test]
    fn body_lies_on_poly_res_between_the_heads() {
        let mut cell = empty_cell();
        let resistor = Rppd {
            length: 23_080,
            width: 500,
        };
        let drawn = resistor.draw(&mut cell, 1_000, 2_000);
        assert_eq!(cell.drawn_on(Layer::PolyRes), vec![drawn.body]);
        assert_eq!(cell.drawn_on(Layer::GatPoly), vec![drawn.poly]);
        assert_eq!(drawn.body.width(), resistor.length);
        assert_eq!(drawn.body.height(), resistor.width);
        assert_eq!(drawn.poly.x0, 1_000);
        assert_eq!(drawn.poly.y0, 2_000);

        // SalBlock spans the body's length exactly and crosses its width
        let salblock = cell.drawn_on(Layer::SalBlock);
        assert_eq!(salblock.len(), 1);
        assert_eq!(
            (salblock[0].x0, salblock[0].x1),
            (drawn.body.x0, drawn.body.x1)
        );
        assert!(salblock[0].y0 < drawn.body.y0 && salblock[0].y1 > drawn.body.y1);

        // pSD and EXTBlock enclose the poly, and both contacts lie in the heads
        for layer in [Layer::PSd, Layer::ExtBlock] {
            assert_eq!(
                cell.drawn_on(layer),
                vec![drawn.poly.grown(IMPLANT_ENCLOSURE)]
            );
        }
        let [left, right] = drawn.contacts;
        assert!(left.x0 - drawn.poly.x0 >= CNT_D.value);
        assert!(drawn.body.x0 - left.x1 >= RPPD_C.value);
        assert!(right.x0 - drawn.body.x1 >= RPPD_C.value);
        assert!(drawn.poly.x1 - right.x1 >= CNT_D.value);
    }

    #[test]
    fn instance_carries_the_body_size() {
        let resistor = Rppd {
            length: 23_080,
            width: 500,
        };
        assert_eq!(
            resistor.instance("XR1", "CTRL", "GATE", "VSS"),
            "XR1 CTRL GATE VSS rppd w=0.5u l=23.08u"
        );
    }
}
