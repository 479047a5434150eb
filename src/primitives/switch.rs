//! NMOS series switch

use crate::cell::{Cell, Direction, Port, PortUse, Subcircuit};
use crate::geometry::{Rect, cut_row};
use crate::primitives::rppd::Rppd;
use crate::primitives::{ParameterError, within};
use crate::spice::microns;
use crate::tech::*;

const CELL: &str = "switch";

/// Channel length of the switch, sg13_lv_nmos at its minimum.
pub const LENGTH: Nm = GAT_A1.value;

/// Width of the rppd gate resistor body.
pub const RESISTOR_WIDTH: Nm = RPPD_A.value;

/// Width of the Metal3 buses that carry A and B.
pub const BUS_WIDTH: Nm = 2_000;

/// Width of the substrate ring's Activ and Metal1.
pub const RING_WIDTH: Nm = 300;

/// Overlap of two switches tiled side by side: their shared ring side with its pSD.
pub const RING_OVERLAP: Nm = RING_WIDTH + 2 * PSD_C1.value;

/// Space between the gate, the buses and the resistor, wide enough for every rule between them.
pub const BUS_GAP: Nm = 400;

/// Clearance from every inner shape to the substrate ring.
pub const RING_CLEARANCE: Nm = 400;

/// Source and drain strip: one contact and its space to the gate on each side.
const STRIP: Nm = CNT_A.value + 2 * CNT_F.value;

/// Metal1 strip where it takes two Via1 columns inside a bus.
const STRIP_METAL: Nm = 2 * V1_A.value + V1_B.value + 2 * V1_C1.value;

/// Square pad of Metal1 over a single contact, large enough for M1.d.
const PAD: Nm = 300;

/// Parameters of the switch.
#[derive(Debug, Clone, PartialEq, Eq, Hash)]
pub struct Switch {
    /// Total gate width, nm.
    pub width_nm: Nm,
    /// Number of gate fingers.
    pub fingers: i64,
    /// Gate resistance at the typical sheet resistance, ohm.
    pub gate_ohm: i64,
}

impl Default for Switch {
    fn default() -> Switch {
        Switch {
            width_nm: 150_000,
            fingers: 30,
            gate_ohm: 12_000,
        }
    }
}

/// Positions worked out from the parameters, shared by the schematic and the layout.
struct Plan {
    finger_width: Nm,
    resistor: Rppd,
}

/// Finger width of the switch cells of the line and of the topology study.
pub const LINE_FINGER: Nm = 5_000;

impl Switch {
    /// A switch of `width_um` in fingers of 5 um, as the line and the topology study draw it.
    pub fn of_width_um(width_um: i64) -> Switch {
        Switch {
            width_nm: width_um * 1000,
            fingers: width_um * 1000 / LINE_FINGER,
            ..Switch::default()
        }
    }

    fn check(&self) -> Result<Plan, ParameterError> {
        within(CELL, "fingers", self.fingers, 2, 64)?;
        within(CELL, "width_nm", self.width_nm, 10_000, 400_000)?;
        within(CELL, "gate_ohm", self.gate_ohm, 10_000, 50_000)?;
        if self.width_nm % (self.fingers * GRID) != 0 {
            return Err(ParameterError {
                cell: CELL,
                parameter: "width_nm",
                value: self.width_nm,
                reason: format!(
                    "it must split into {} fingers on the {} nm grid",
                    self.fingers, GRID
                ),
            });
        }
        let finger_width = self.width_nm / self.fingers;
        if !(1_000..=10_000).contains(&finger_width) {
            return Err(ParameterError {
                cell: CELL,
                parameter: "width_nm",
                value: self.width_nm,
                reason: format!(
                    "the finger width of {finger_width} nm lies outside 1000 to 10000 nm"
                ),
            });
        }
        Ok(Plan {
            finger_width,
            resistor: Rppd::for_ohm(self.gate_ohm as f64, RESISTOR_WIDTH),
        })
    }

    /// Ports in schematic order.
    pub fn ports() -> Vec<Port> {
        vec![
            Port::new("A", Direction::InOut, PortUse::Analog),
            Port::new("B", Direction::InOut, PortUse::Analog),
            Port::new("CTRL", Direction::Input, PortUse::Signal),
            Port::new("VSS", Direction::InOut, PortUse::Ground),
        ]
    }

    /// Build the switch with all its views.
    pub fn generate(&self) -> Result<Cell, ParameterError> {
        let plan = self.check()?;
        let mut cell = Cell::new(CELL, Switch::ports(), self.schematic(&plan));
        self.draw(&plan, &mut cell);
        cell.normalise();
        Ok(cell)
    }

    /// Build the switch under another cell name, for the sizes of the topology study.
    pub fn generate_as(&self, name: &str) -> Result<Cell, ParameterError> {
        let mut cell = self.generate()?;
        cell.name = name.to_string();
        cell.schematic.name = name.to_string();
        Ok(cell)
    }

    fn schematic(&self, plan: &Plan) -> Subcircuit {
        let resistance = plan.resistor.ohm(RPPD_SHEET_OHM);
        let lowest = plan.resistor.ohm(RPPD_SHEET_BCS_OHM);
        Subcircuit {
            name: CELL.to_string(),
            ports: Switch::ports().into_iter().map(|port| port.name).collect(),
            comments: vec![
                format!(
                    "NMOS series switch, sg13_lv_nmos W = {} um in {} fingers of {} um, L = {} um",
                    self.width_nm as f64 / 1000.0,
                    self.fingers,
                    plan.finger_width as f64 / 1000.0,
                    LENGTH as f64 / 1000.0
                ),
                format!(
                    "Gate fed through rppd, {:.0} ohm at 260 ohm/sq and {:.0} ohm at res_bcs, both at 27 C",
                    resistance, lowest
                ),
                format!(
                    "A and B run on Metal1 strips into Metal3 buses over Metal2 plates, {} um wide, sized to add {:.3} ohm each at 27 C when fed at the centre",
                    BUS_WIDTH as f64 / 1000.0,
                    bus_ohm(self.active_length() + STRIP_METAL - STRIP, BUS_WIDTH)
                ),
                "Body and substrate ring at VSS".to_string(),
            ],
            lines: vec![
                format!(
                    "XM1 A GATE B VSS sg13_lv_nmos w={} l={} ng={}",
                    microns(self.width_nm),
                    microns(LENGTH),
                    self.fingers
                ),
                plan.resistor.instance("XR1", "CTRL", "GATE", "VSS"),
            ],
        }
    }

    fn active_length(&self) -> Nm {
        self.fingers * LENGTH + (self.fingers + 1) * STRIP
    }

    fn draw(&self, plan: &Plan, cell: &mut Cell) {
        let fingers = self.fingers;
        let height = plan.finger_width;
        let pitch = LENGTH + STRIP;
        let active = Rect::new(0, 0, self.active_length(), height);
        cell.add(Layer::Activ, active);

        // Gate fingers, and the gate bus below them contacted at its left end
        let poly_top = height + GAT_C.value;
        let gate_bus_top = -GAT_C.value;
        let gate_bus_bottom = gate_bus_top - (CNT_A.value + 2 * CNT_D.value);
        for finger in 0..fingers {
            let x = finger * pitch + STRIP;
            cell.add(
                Layer::GatPoly,
                Rect::new(x, gate_bus_bottom, x + LENGTH, poly_top),
            );
        }
        // Place the gate contact so that the Metal1 route down from it clears the first B strip's Via1 landing in the B bus
        let gate_x = pitch + STRIP / 2 - STRIP_METAL / 2 - M1_E.value - PAD / 2;
        let gate_contact = Rect::centred(
            gate_x,
            (gate_bus_bottom + gate_bus_top) / 2,
            CNT_A.value,
            CNT_A.value,
        );
        let last_gate = (fingers - 1) * pitch + STRIP + LENGTH;
        cell.add(
            Layer::GatPoly,
            Rect::new(
                gate_contact.x0 - CNT_D.value,
                gate_bus_bottom,
                last_gate,
                gate_bus_top,
            ),
        );
        cell.add(Layer::Cont, gate_contact);
        let gate_pad = Rect::centred(gate_contact.centre_x(), gate_contact.centre_y(), PAD, PAD);
        cell.add(Layer::Metal1, gate_pad);

        // Buses, each a Metal2 plate under a Metal3 pin joined by a full Via2 array
        let bus_x0 = STRIP / 2 - STRIP_METAL / 2;
        let bus_x1 = active.x1 - STRIP / 2 + STRIP_METAL / 2;
        let a_bus = Rect::new(
            bus_x0,
            poly_top + BUS_GAP,
            bus_x1,
            poly_top + BUS_GAP + BUS_WIDTH,
        );
        let b_bus = Rect::new(
            bus_x0,
            gate_bus_bottom - BUS_GAP - BUS_WIDTH,
            bus_x1,
            gate_bus_bottom - BUS_GAP,
        );
        for bus in [a_bus, b_bus] {
            cell.add(Layer::Metal2, bus);
            cell.add_cut_array(
                Layer::Via2,
                bus,
                VN_C1.value,
                VN_A.value,
                VN_B.value,
                VN_B1.value,
            );
        }
        cell.add_pin("A", Layer::Metal3, a_bus);
        cell.add_pin("B", Layer::Metal3, b_bus);

        // Source and drain strips on Metal1 alone, A up to its bus and B down to its own
        let contacts = cut_row(CNT_C.value, height - CNT_C.value, CNT_A.value, CNT_B.value);
        let contacts_bottom = contacts[0] - M1_C1.value;
        let contacts_top = contacts[contacts.len() - 1] + CNT_A.value + M1_C1.value;
        for strip in 0..=fingers {
            let centre = strip * pitch + STRIP / 2;
            for &y in &contacts {
                cell.add(
                    Layer::Cont,
                    Rect::new(
                        centre - CNT_A.value / 2,
                        y,
                        centre + CNT_A.value / 2,
                        y + CNT_A.value,
                    ),
                );
            }
            let bus = if strip % 2 == 0 { a_bus } else { b_bus };
            let run = if strip % 2 == 0 {
                Rect::new(
                    centre - CNT_A.value / 2,
                    contacts_bottom,
                    centre + CNT_A.value / 2,
                    bus.y0,
                )
            } else {
                Rect::new(
                    centre - CNT_A.value / 2,
                    bus.y1,
                    centre + CNT_A.value / 2,
                    contacts_top,
                )
            };
            cell.add(Layer::Metal1, run);
            let landing = Rect::new(
                centre - STRIP_METAL / 2,
                bus.y0,
                centre + STRIP_METAL / 2,
                bus.y1,
            );
            cell.add(Layer::Metal1, landing);
            cell.add_cut_array(
                Layer::Via1,
                landing,
                V1_C1.value,
                V1_A.value,
                V1_B.value,
                V1_B.value,
            );
        }

        // Gate resistor below the B bus, its gate end under the gate contact
        let resistor = plan.resistor.draw(
            cell,
            gate_contact.x0 - CNT_D.value,
            b_bus.y0 - BUS_GAP - RESISTOR_WIDTH,
        );
        let [left_contact, right_contact] = resistor.contacts;
        let right_pad = Rect::centred(right_contact.centre_x(), right_contact.centre_y(), PAD, PAD);
        cell.add_pin("CTRL", Layer::Metal1, right_pad);

        // Route the resistor's gate end straight up to the gate contact
        let left_pad = Rect::centred(left_contact.centre_x(), left_contact.centre_y(), PAD, PAD);
        cell.add(Layer::Metal1, left_pad.union(&gate_pad));

        // Substrate ring around everything
        let inner = cell.bounds().grown(RING_CLEARANCE);
        draw_ring(cell, inner);
    }
}

/// Draw a p+ substrate ring whose Activ starts at the edge of `inner`, and label it VSS.
pub fn draw_ring(cell: &mut Cell, inner: Rect) {
    let outer = inner.grown(RING_WIDTH);
    let sides = [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, outer.y0, inner.x0, outer.y1),
        Rect::new(inner.x1, outer.y0, outer.x1, outer.y1),
    ];

    // Keep the corners to the upright sides' contacts, so that a neighbour sharing a side puts its contacts on the same spots
    let corner = CNT_C.value + CNT_A.value + CNT_B.value;
    for (index, side) in sides.iter().enumerate() {
        cell.add(Layer::Activ, *side);
        cell.add(Layer::PSd, side.grown(PSD_C1.value));
        cell.add_pin("VSS", Layer::Metal1, *side);
        let horizontal = index < 2;
        let rows = if horizontal {
            cut_row(side.x0 + corner, side.x1 - corner, CNT_A.value, CNT_B.value)
        } else {
            cut_row(
                side.y0 + CNT_C.value,
                side.y1 - CNT_C.value,
                CNT_A.value,
                CNT_B.value,
            )
        };
        for position in rows {
            let contact = if horizontal {
                Rect::new(
                    position,
                    side.y0 + CNT_C.value,
                    position + CNT_A.value,
                    side.y0 + CNT_C.value + CNT_A.value,
                )
            } else {
                Rect::new(
                    side.x0 + CNT_C.value,
                    position,
                    side.x0 + CNT_C.value + CNT_A.value,
                    position + CNT_A.value,
                )
            };
            cell.add(Layer::Cont, contact);
        }
    }
}

/// Series resistance of a bus fed at its centre with current drawn evenly along it, at 27 C.
///
/// Each half carries a current that falls linearly to zero at its end, which gives a third of the
/// half's resistance, and the two halves are in parallel. The Metal2 plate and the Metal3 bus share
/// the current through the full Via2 array.
pub fn bus_ohm(length: Nm, width: Nm) -> f64 {
    let sheet = METAL_THIN_SHEET_OHM / 2.0;
    sheet * length as f64 / (12.0 * width as f64)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::primitives::assert_refused;

    fn sized(width_nm: Nm, fingers: i64) -> Switch {
        Switch {
            width_nm,
            fingers,
            ..Switch::default()
        }
    }

    fn with_gate(gate_ohm: i64) -> Switch {
        Switch {
            gate_ohm,
            ..Switch::default()
        }
    }

    fn drawn(switch: Switch) {
        if let Err(error) = switch.generate() {
            panic!("{switch:?} was refused: {error}");
        }
    }

    fn refused(switch: Switch, parameter: &str) {
        assert_refused(&switch, switch.generate(), parameter);
    }

    #[test]
    fn default_switch_is_drawn() {
        let cell = Switch::default()
            .generate()
            .expect("the default switch is drawable");
        assert_eq!(cell.name, "switch");
        assert_eq!(cell.schematic.ports, vec!["A", "B", "CTRL", "VSS"]);
        assert!(cell.schematic.lines[0].contains("w=150u l=0.13u ng=30"));
        let bounds = cell.bounds();
        assert_eq!((bounds.x0, bounds.y0), (0, 0));
    }

    #[test]
    fn fingers_just_past_each_bound_are_refused() {
        refused(sized(10_000, 1), "fingers");
        refused(sized(130_000, 65), "fingers");
        drawn(sized(10_000, 2));
        drawn(sized(128_000, 64));
    }

    #[test]
    fn width_just_past_each_bound_is_refused() {
        refused(sized(9_990, 2), "width_nm");
        refused(sized(400_050, 45), "width_nm");
        drawn(sized(400_000, 40));
    }

    #[test]
    fn finger_width_just_past_each_bound_is_refused() {
        refused(sized(19_900, 20), "width_nm");
        refused(sized(30_015, 3), "width_nm");
        drawn(sized(20_000, 20));
        drawn(sized(30_000, 3));
    }

    #[test]
    fn width_off_the_finger_grid_is_refused() {
        refused(sized(150_010, 30), "width_nm");
    }

    #[test]
    fn gate_resistance_just_past_each_bound_is_refused() {
        refused(with_gate(9_999), "gate_ohm");
        refused(with_gate(50_001), "gate_ohm");
        drawn(with_gate(10_000));
        drawn(with_gate(50_000));
    }

    #[test]
    fn clearances_hold_the_rules_between_blocks() {
        // Ring Activ to the switch's Activ, and the ring's pSD to its n+ Activ
        assert!(RING_CLEARANCE >= ACT_B.value);
        assert!(RING_CLEARANCE - PSD_C1.value >= PSD_D.value);

        // Ring pSD to the resistor's EXTBlock, which the ring clears by RING_CLEARANCE
        assert!(RING_CLEARANCE - PSD_C1.value >= EXTB_C.value);

        // Gate bus to Activ, and its contact to Activ
        assert!(GAT_C.value >= GAT_D.value);
        assert!(GAT_C.value + CNT_D.value >= CNT_E.value);

        // Bus gaps hold the resistor's implants clear of the gate bus
        assert!(BUS_GAP + BUS_WIDTH + BUS_GAP >= RPPD_D.value + GAT_D.value);

        // Source and drain strips, pads and Metal1 spacing
        assert!(STRIP >= ACT_C.value);
        assert!(PAD * PAD >= M1_D.value * 1000);
        assert!(RING_CLEARANCE >= M1_E.value);
    }

    #[test]
    fn bus_resistance_matches_a_ladder_of_taps() {
        // Feed 1 A into the centre and draw it out evenly through 400 taps, then take the resistance
        // that dissipates the same power
        let (length, width, taps) = (16_000.0, 2_000.0, 400);
        let segment = METAL_THIN_SHEET_OHM / 2.0 * (length / taps as f64) / width;
        let mut power = 0.0;
        for tap in 0..taps / 2 {
            let current = 0.5 * (taps / 2 - tap) as f64 / (taps / 2) as f64;
            power += 2.0 * current * current * segment;
        }
        let closed_form = bus_ohm(16_000, 2_000);
        assert!(
            (power - closed_form).abs() < 0.01 * closed_form,
            "ladder {power} against {closed_form}"
        );
    }

    #[test]
    fn study_sizes_take_their_own_name() {
        let cell = sized(100_000, 20).generate_as("switch_w100").unwrap();
        assert_eq!(cell.name, "switch_w100");
        assert_eq!(cell.schematic.name, "switch_w100");
        assert!(cell.schematic.lines[0].contains("w=100u l=0.13u ng=20"));
        assert!(sized(100_010, 20).generate_as("switch_w100").is_err());
    }

    #[test]
    fn every_shape_is_on_the_grid() {
        let cell = Switch::default().generate().unwrap();
        for shape in &cell.shapes {
            for value in [shape.rect.x0, shape.rect.y0, shape.rect.x1, shape.rect.y1] {
                assert_eq!(value % GRID, 0, "{shape:?}");
            }
        }
    }
}
