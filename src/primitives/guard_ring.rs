//! Guard ring and shield ring

use crate::cell::{Cell, Direction, Port, PortUse, Subcircuit};
use crate::geometry::Rect;
use crate::primitives::{ParameterError, halvable, within};
use crate::tech::*;

const CELL: &str = "guard_ring";

/// The shield ring's metals from Metal1 up, and the vias between each and the next.
const METALS: [Layer; 5] = [
    Layer::Metal1,
    Layer::Metal2,
    Layer::Metal3,
    Layer::Metal4,
    Layer::Metal5,
];
const VIAS: [Layer; 4] = [Layer::Via1, Layer::Via2, Layer::Via3, Layer::Via4];

/// Enclosure of every via of the fences by the metals above and below it, wide enough for V1.c1 and Vn.c1 on all sides.
const VIA_ENCLOSURE: Nm = 100;

/// Parameters of the guard ring.
#[derive(Debug, Clone, PartialEq, Eq, Hash)]
pub struct GuardRing {
    /// Width of the inner outline that the rings enclose, nm.
    pub inner_width_nm: Nm,
    /// Height of the inner outline, nm.
    pub inner_height_nm: Nm,
    /// Width of the p+ ring and of the shield ring above it, nm.
    pub ring_width_nm: Nm,
    /// Metals of the shield ring from Metal1 up: 2 stacks Metal1 and Metal2, 5 stacks Metal1 to Metal5.
    pub shield_metals: i64,
}

impl Default for GuardRing {
    fn default() -> GuardRing {
        GuardRing {
            inner_width_nm: 20_000,
            inner_height_nm: 20_000,
            ring_width_nm: 2_000,
            shield_metals: 5,
        }
    }
}

/// Overlap of two guard rings tiled side by side: one ring side with its pSD.
pub fn pair_overlap(ring: &GuardRing) -> Nm {
    ring.ring_width_nm + 2 * PSD_C1.value
}

impl GuardRing {
    fn check(&self) -> Result<(), ParameterError> {
        within(CELL, "inner_width_nm", self.inner_width_nm, 2_000, 4_000_000)?;
        within(CELL, "inner_height_nm", self.inner_height_nm, 2_000, 4_000_000)?;

        // Keep the ring at or under 10 um, where the wide-metal spacing rules M1.f and Mn.f begin
        within(CELL, "ring_width_nm", self.ring_width_nm, 1_000, 10_000)?;
        within(CELL, "shield_metals", self.shield_metals, 2, METALS.len() as i64)?;
        for (parameter, value) in [
            ("inner_width_nm", self.inner_width_nm),
            ("inner_height_nm", self.inner_height_nm),
            ("ring_width_nm", self.ring_width_nm),
        ] {
            halvable(CELL, parameter, value)?;
        }
        Ok(())
    }

    /// Ports in schematic order.
    pub fn ports() -> Vec<Port> {
        vec![Port::new("VSS", Direction::InOut, PortUse::Ground)]
    }

    /// The metals of the shield ring, by their layer names, as the ring rule takes them.
    pub fn shield_layers(&self) -> Vec<&'static str> {
        METALS[..self.shield_metals as usize]
            .iter()
            .map(|layer| layer.name())
            .collect()
    }

    fn schematic(&self) -> Subcircuit {
        Subcircuit {
            name: CELL.to_string(),
            ports: vec!["VSS".to_string()],
            comments: vec![
                format!(
                    "Closed p+ guard ring {} um wide around a {} by {} um inner outline, with a shield ring of {} above it",
                    self.ring_width_nm as f64 / 1000.0,
                    self.inner_width_nm as f64 / 1000.0,
                    self.inner_height_nm as f64 / 1000.0,
                    self.shield_layers().join(", ")
                ),
                "Contacts tie the p+ ring to Metal1 and via fences stack the shield metals on it, all at VSS".to_string(),
                "The ring is a substrate tap, so the cell holds no device".to_string(),
            ],
            lines: Vec::new(),
        }
    }

    /// Build the guard ring with all its views.
    pub fn generate(&self) -> Result<Cell, ParameterError> {
        self.check()?;
        let mut cell = Cell::new(CELL, GuardRing::ports(), self.schematic());
        self.draw(&mut cell);
        cell.normalise();
        Ok(cell)
    }

    /// The ring in pieces, each with the axis along which its cuts keep clear of its neighbours' cuts.
    ///
    /// The four corners are pieces of their own, so that a neighbour that shares a side draws the same
    /// corner cuts on the same spots; the sides between them hold their cuts an array space back.
    fn pieces(&self) -> Vec<(Rect, Option<usize>)> {
        let (width, height, ring) = (self.inner_width_nm, self.inner_height_nm, self.ring_width_nm);
        let columns = [(-ring, 0), (0, width), (width, width + ring)];
        let rows = [(-ring, 0), (0, height), (height, height + ring)];
        let mut pieces = Vec::new();
        for (column, &(x0, x1)) in columns.iter().enumerate() {
            for (row, &(y0, y1)) in rows.iter().enumerate() {
                let along = match (column, row) {
                    (1, 1) => continue,
                    (1, _) => Some(0),
                    (_, 1) => Some(1),
                    _ => None,
                };
                pieces.push((Rect::new(x0, y0, x1, y1), along));
            }
        }
        pieces
    }

    fn draw(&self, cell: &mut Cell) {
        for (piece, along) in self.pieces() {
            // p+ ring and its shield metals on one footprint
            cell.add(Layer::Activ, piece);
            cell.add(Layer::PSd, piece.grown(PSD_C1.value));
            cell.add_pin("VSS", Layer::Metal1, piece);
            for &metal in &METALS[1..self.shield_metals as usize] {
                cell.add(metal, piece);
            }

            // Hold a side's cuts a full array space back from the corners' cuts
            let inset = |space: Nm| match along {
                Some(0) => Rect::new(piece.x0 + space, piece.y0, piece.x1 - space, piece.y1),
                Some(_) => Rect::new(piece.x0, piece.y0 + space, piece.x1, piece.y1 - space),
                None => piece,
            };

            // Contacts from the ring to Metal1, and via fences up the stack
            cell.add_cut_array(
                Layer::Cont,
                inset(CNT_B1.value),
                CNT_C.value,
                CNT_A.value,
                CNT_B1.value,
                CNT_B1.value,
            );
            for &via in &VIAS[..self.shield_metals as usize - 1] {
                let (size, space) = if via == Layer::Via1 {
                    (V1_A.value, V1_B1.value)
                } else {
                    (VN_A.value, VN_B1.value)
                };
                cell.add_cut_array(via, inset(space), VIA_ENCLOSURE, size, space, space);
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geometry::holes;
    use crate::primitives::assert_refused;

    fn refused(ring: GuardRing, parameter: &str) {
        assert_refused(&ring, ring.generate(), parameter);
    }

    #[test]
    fn every_ring_layer_closes_one_loop() {
        let ring = GuardRing::default();
        let cell = ring.generate().unwrap();
        for layer in [Layer::Activ, Layer::PSd].into_iter().chain(METALS) {
            let loops = holes(&cell.drawn_on(layer));
            println!("{}: {loops} loop", layer.name());
            assert_eq!(loops, 1, "{}", layer.name());
        }
    }

    #[test]
    fn shield_stack_follows_its_parameter() {
        let ring = GuardRing {
            shield_metals: 3,
            ..GuardRing::default()
        };
        let cell = ring.generate().unwrap();
        assert_eq!(ring.shield_layers(), vec!["Metal1", "Metal2", "Metal3"]);
        assert!(!cell.drawn_on(Layer::Metal3).is_empty());
        assert!(cell.drawn_on(Layer::Metal4).is_empty());
        assert!(!cell.drawn_on(Layer::Via2).is_empty());
        assert!(cell.drawn_on(Layer::Via3).is_empty());
    }

    #[test]
    fn cuts_keep_their_array_spacing_across_the_corners() {
        let cell = GuardRing::default().generate().unwrap();
        for (layer, space) in [
            (Layer::Cont, CNT_B1.value),
            (Layer::Via1, V1_B1.value),
            (Layer::Via4, VN_B1.value),
        ] {
            let cuts = cell.drawn_on(layer);
            let mut closest = Nm::MAX;
            for (index, a) in cuts.iter().enumerate() {
                for b in &cuts[index + 1..] {
                    let apart = (b.x0 - a.x1).max(a.x0 - b.x1).max((b.y0 - a.y1).max(a.y0 - b.y1));
                    closest = closest.min(apart);
                }
            }
            println!("{}: {} cuts, closest {closest} nm apart", layer.name(), cuts.len());
            assert!(closest >= space, "{}", layer.name());
        }
    }

    #[test]
    fn schematic_holds_no_device() {
        let cell = GuardRing::default().generate().unwrap();
        assert_eq!(cell.schematic.ports, vec!["VSS"]);
        assert!(cell.schematic.lines.is_empty());
    }

    #[test]
    fn parameters_just_past_each_bound_are_refused() {
        let sized = |inner_width_nm, inner_height_nm, ring_width_nm, shield_metals| GuardRing {
            inner_width_nm,
            inner_height_nm,
            ring_width_nm,
            shield_metals,
        };
        refused(sized(1_990, 20_000, 2_000, 5), "inner_width_nm");
        refused(sized(4_000_010, 20_000, 2_000, 5), "inner_width_nm");
        refused(sized(20_000, 1_990, 2_000, 5), "inner_height_nm");
        refused(sized(20_000, 20_000, 990, 5), "ring_width_nm");
        refused(sized(20_000, 20_000, 10_010, 5), "ring_width_nm");
        refused(sized(20_000, 20_000, 2_005, 5), "ring_width_nm");
        refused(sized(20_000, 20_000, 2_000, 1), "shield_metals");
        refused(sized(20_000, 20_000, 2_000, 6), "shield_metals");
        assert!(sized(2_000, 2_000, 1_000, 2).generate().is_ok());
        assert!(sized(4_000_000, 4_000_000, 10_000, 5).generate().is_ok());
    }
}
