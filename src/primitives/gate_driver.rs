//! CMOS gate driver

use crate::cell::{Cell, Direction, Port, PortUse, Subcircuit};
use crate::geometry::{Rect, cut_row};
use crate::primitives::{ParameterError, on_grid, within};
use crate::spice::microns;
use crate::tech::*;

const CELL: &str = "gate_driver";

/// Channel length of both devices, the longer of the minima of sg13_lv_nmos and sg13_lv_pmos.
pub const LENGTH: Nm = if GAT_A1.value > GAT_A2.value {
    GAT_A1.value
} else {
    GAT_A2.value
};

/// Source and drain strip: one contact and its space to the gate on each side.
const STRIP: Nm = CNT_A.value + 2 * CNT_F.value;

/// Activ of one inverter: its source strip, its gate and its drain strip.
const INVERTER_LENGTH: Nm = 2 * STRIP + LENGTH;

/// Space between the two inverters' Activ.
const INVERTER_GAP: Nm = ACT_B.value;

/// Space between the NMOS and the PMOS Activ: the NWell's enclosure of the PMOS and its space to the NMOS.
pub const WELL_GAP: Nm = NW_C.value + NW_D.value;

/// Height of each tap's Activ and of the Metal1 rail over it.
pub const RAIL_WIDTH: Nm = 300;

/// Space from the devices' Activ to the taps' Activ: the gate's pSD spacing and the tap's own pSD enclosure.
const TAP_GAP: Nm = PSD_I.value + PSD_C1.value;

/// Space from the devices' Activ to each side of the cell, so that two cells side by side keep pSD.b between their PMOS pSD.
pub const SIDE: Nm = PSD_C.value + PSD_B.value / 2;

/// Overlap of two drivers tiled side by side: none, they abut so that their rails and NWell join.
pub const PAIR_OVERLAP: Nm = 0;

/// Length of the Metal1 pad at A's gate contact, long enough for M1.d.
const PAD_LENGTH: Nm = 400;

/// Parameters of the gate driver.
#[derive(Debug, Clone, PartialEq, Eq, Hash)]
pub struct GateDriver {
    /// Gate width of each inverter's NMOS, nm.
    pub nmos_width_nm: Nm,
    /// Gate width of each inverter's PMOS, nm.
    pub pmos_width_nm: Nm,
}

// Size the devices as the topology study drove the switches' gates (study/line.toml [line])
impl Default for GateDriver {
    fn default() -> GateDriver {
        GateDriver {
            nmos_width_nm: 1_000,
            pmos_width_nm: 2_000,
        }
    }
}

/// Gate, strips and Metal1 of one inverter, placed from the left end of its Activ.
struct Inverter {
    x: Nm,
}

impl Inverter {
    fn gate(&self) -> Nm {
        self.x + STRIP
    }

    fn strip_centre(&self, strip: i64) -> Nm {
        self.x + STRIP / 2 + strip * (STRIP + LENGTH)
    }

    fn strip_metal(&self, strip: i64, y0: Nm, y1: Nm) -> Rect {
        let centre = self.strip_centre(strip);
        Rect::new(centre - CNT_A.value / 2, y0, centre + CNT_A.value / 2, y1)
    }

    /// Gate contact in the well gap, as far left of the drain strip's Metal1 as M1.b allows.
    fn gate_contact(&self, y0: Nm) -> Rect {
        let drain_metal = self.strip_centre(1) - CNT_A.value / 2;
        let x1 = drain_metal - M1_B.value;
        Rect::new(x1 - CNT_A.value, y0, x1, y0 + CNT_A.value)
    }
}

impl GateDriver {
    fn check(&self) -> Result<(), ParameterError> {
        let narrowest = CNT_A.value + 2 * CNT_C.value;
        within(CELL, "nmos_width_nm", self.nmos_width_nm, narrowest, 10_000)?;
        within(CELL, "pmos_width_nm", self.pmos_width_nm, narrowest, 10_000)?;
        for (parameter, value) in [
            ("nmos_width_nm", self.nmos_width_nm),
            ("pmos_width_nm", self.pmos_width_nm),
        ] {
            on_grid(CELL, parameter, value)?;
        }
        Ok(())
    }

    /// Ports in schematic order.
    pub fn ports() -> Vec<Port> {
        vec![
            Port::new("A", Direction::Input, PortUse::Signal),
            Port::new("YB", Direction::Output, PortUse::Signal),
            Port::new("Y", Direction::Output, PortUse::Signal),
            Port::new("VDD", Direction::InOut, PortUse::Power),
            Port::new("VSS", Direction::InOut, PortUse::Ground),
        ]
    }

    /// Build the gate driver with all its views.
    pub fn generate(&self) -> Result<Cell, ParameterError> {
        self.check()?;
        let mut cell = Cell::new(CELL, GateDriver::ports(), self.schematic());
        self.draw(&mut cell);
        cell.normalise();
        Ok(cell)
    }

    fn schematic(&self) -> Subcircuit {
        let nmos = format!(
            "sg13_lv_nmos w={} l={} ng=1",
            microns(self.nmos_width_nm),
            microns(LENGTH)
        );
        let pmos = format!(
            "sg13_lv_pmos w={} l={} ng=1",
            microns(self.pmos_width_nm),
            microns(LENGTH)
        );
        Subcircuit {
            name: CELL.to_string(),
            ports: GateDriver::ports()
                .into_iter()
                .map(|port| port.name)
                .collect(),
            comments: vec![
                format!(
                    "CMOS gate driver, two inverters in series on VDD, each of sg13_lv_nmos W = {} um and sg13_lv_pmos W = {} um, L = {} um",
                    self.nmos_width_nm as f64 / 1000.0,
                    self.pmos_width_nm as f64 / 1000.0,
                    LENGTH as f64 / 1000.0
                ),
                "YB is the first inverter's output, NOT A, and Y the second's, equal to A"
                    .to_string(),
                "NMOS body on the substrate tap at VSS, PMOS body on the NWell tap at VDD"
                    .to_string(),
            ],
            lines: vec![
                format!("XN1 YB A VSS VSS {nmos}"),
                format!("XP1 YB A VDD VDD {pmos}"),
                format!("XN2 Y YB VSS VSS {nmos}"),
                format!("XP2 Y YB VDD VDD {pmos}"),
            ],
        }
    }

    fn draw(&self, cell: &mut Cell) {
        let nmos = Rect::new(0, 0, 0, self.nmos_width_nm);
        let pmos_y0 = nmos.y1 + WELL_GAP;
        let pmos = Rect::new(0, pmos_y0, 0, pmos_y0 + self.pmos_width_nm);
        let inverters = [
            Inverter { x: 0 },
            Inverter {
                x: INVERTER_LENGTH + INVERTER_GAP,
            },
        ];
        let right = inverters[1].x + INVERTER_LENGTH;

        // Rails, each a tap's Activ under a Metal1 rail across the whole cell
        let left_edge = -SIDE;
        let right_edge = right + SIDE;
        let vss_top = nmos.y0 - TAP_GAP;
        let vss_rail = Rect::new(left_edge, vss_top - RAIL_WIDTH, right_edge, vss_top);
        let vdd_bottom = pmos.y1 + TAP_GAP;
        let vdd_rail = Rect::new(left_edge, vdd_bottom, right_edge, vdd_bottom + RAIL_WIDTH);

        // Keep each tap's Activ and pSD back from the cell's sides, so that a neighbour's tap keeps Act.b and pSD.b
        let substrate_tap = Rect::new(
            left_edge + PSD_B.value / 2 + PSD_C1.value,
            vss_rail.y0,
            right_edge - PSD_B.value / 2 - PSD_C1.value,
            vss_rail.y1,
        );
        let well_tap = Rect::new(
            left_edge + NW_E.value,
            vdd_rail.y0,
            right_edge - NW_E.value,
            vdd_rail.y1,
        );
        draw_tap(cell, substrate_tap);
        cell.add(Layer::PSd, substrate_tap.grown(PSD_C1.value));
        draw_tap(cell, well_tap);
        cell.add_pin("VSS", Layer::Metal1, vss_rail);
        cell.add_pin("VDD", Layer::Metal1, vdd_rail);

        // NWell over the PMOS and its tap, and pSD over the PMOS alone
        cell.add(
            Layer::NWell,
            Rect::new(
                left_edge,
                pmos.y0 - NW_C.value,
                right_edge,
                well_tap.y1 + NW_E.value,
            ),
        );
        cell.add(
            Layer::PSd,
            Rect::new(
                -PSD_C.value,
                pmos.y0 - PSD_I.value,
                right + PSD_C.value,
                pmos.y1 + PSD_I.value,
            ),
        );

        // Devices, one Activ of each kind for each inverter
        let contact_y0 = nmos.y1 + (WELL_GAP - CNT_A.value) / 2;
        let mut contacts = Vec::new();
        for inverter in &inverters {
            let x0 = inverter.x;
            let x1 = inverter.x + INVERTER_LENGTH;
            cell.add(Layer::Activ, Rect::new(x0, nmos.y0, x1, nmos.y1));
            cell.add(Layer::Activ, Rect::new(x0, pmos.y0, x1, pmos.y1));
            let gate = inverter.gate();
            cell.add(
                Layer::GatPoly,
                Rect::new(
                    gate,
                    nmos.y0 - GAT_C.value,
                    gate + LENGTH,
                    pmos.y1 + GAT_C.value,
                ),
            );
            let contact = inverter.gate_contact(contact_y0);
            cell.add(Layer::Cont, contact);
            cell.add(Layer::GatPoly, contact.grown(CNT_D.value));
            contacts.push(contact);
        }

        // Source and drain strips: sources to their rails, drains joined across the well gap
        let rows = |device: Rect| {
            cut_row(
                device.y0 + CNT_C.value,
                device.y1 - CNT_C.value,
                CNT_A.value,
                CNT_B.value,
            )
        };
        let nmos_rows = rows(nmos);
        let pmos_rows = rows(pmos);
        let nmos_bottom = nmos_rows[0] - M1_C1.value;
        let nmos_top = nmos_rows[nmos_rows.len() - 1] + CNT_A.value + M1_C1.value;
        let pmos_bottom = pmos_rows[0] - M1_C1.value;
        let pmos_top = pmos_rows[pmos_rows.len() - 1] + CNT_A.value + M1_C1.value;
        let mut drains = Vec::new();
        for inverter in &inverters {
            for strip in 0..2 {
                let centre = inverter.strip_centre(strip);
                for &y in nmos_rows.iter().chain(&pmos_rows) {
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
            }
            cell.add(
                Layer::Metal1,
                inverter.strip_metal(0, vss_rail.y1, nmos_top),
            );
            cell.add(
                Layer::Metal1,
                inverter.strip_metal(0, pmos_bottom, vdd_rail.y0),
            );
            drains.push(inverter.strip_metal(1, nmos_bottom, pmos_top));
        }

        // A on a pad left of the first gate contact, YB from the first drain to the second gate contact, Y on the second drain
        let first = contacts[0];
        let pad = Rect::new(
            first.x1 - PAD_LENGTH,
            first.y0 - M1_C1.value,
            first.x1,
            first.y1 + M1_C1.value,
        );
        cell.add_pin("A", Layer::Metal1, pad);
        cell.add(Layer::Metal1, drains[0]);
        let second = contacts[1];
        let bar = Rect::new(
            drains[0].x0,
            second.y0 - M1_C1.value,
            second.x1,
            second.y1 + M1_C1.value,
        );
        cell.add_pin("YB", Layer::Metal1, bar);
        cell.add_pin("Y", Layer::Metal1, drains[1]);
    }
}

/// Draw a tap's Activ with a row of contacts along it.
fn draw_tap(cell: &mut Cell, tap: Rect) {
    cell.add(Layer::Activ, tap);
    let y = tap.centre_y() - CNT_A.value / 2;
    for x in cut_row(
        tap.x0 + CNT_C.value,
        tap.x1 - CNT_C.value,
        CNT_A.value,
        CNT_B.value,
    ) {
        cell.add(
            Layer::Cont,
            Rect::new(x, y, x + CNT_A.value, y + CNT_A.value),
        );
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::primitives::assert_refused;

    fn drawn(driver: GateDriver) -> Cell {
        match driver.generate() {
            Ok(cell) => cell,
            Err(error) => panic!("{driver:?} was refused: {error}"),
        }
    }

    fn refused(driver: GateDriver, parameter: &str) {
        assert_refused(&driver, driver.generate(), parameter);
    }

    fn sized(nmos_width_nm: Nm, pmos_width_nm: Nm) -> GateDriver {
        GateDriver {
            nmos_width_nm,
            pmos_width_nm,
        }
    }

    #[test]
    fn default_driver_is_drawn() {
        let cell = drawn(GateDriver::default());
        assert_eq!(cell.name, "gate_driver");
        assert_eq!(cell.schematic.ports, vec!["A", "YB", "Y", "VDD", "VSS"]);
        assert_eq!(
            cell.schematic.lines,
            vec![
                "XN1 YB A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1",
                "XP1 YB A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1",
                "XN2 Y YB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1",
                "XP2 Y YB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1",
            ]
        );
        let bounds = cell.bounds();
        assert_eq!((bounds.x0, bounds.y0), (0, 0));
    }

    #[test]
    fn widths_just_past_each_bound_are_refused() {
        refused(sized(295, 2_000), "nmos_width_nm");
        refused(sized(10_005, 2_000), "nmos_width_nm");
        refused(sized(1_000, 295), "pmos_width_nm");
        refused(sized(1_000, 10_005), "pmos_width_nm");
        refused(sized(1_002, 2_000), "nmos_width_nm");
        refused(sized(1_000, 2_003), "pmos_width_nm");
        drawn(sized(300, 300));
        drawn(sized(10_000, 10_000));
    }

    #[test]
    fn every_gate_crosses_both_devices() {
        let cell = drawn(GateDriver::default());
        let activ = cell.drawn_on(Layer::Activ);
        let gates: Vec<Rect> = cell
            .drawn_on(Layer::GatPoly)
            .into_iter()
            .filter(|rect| rect.width() == LENGTH)
            .collect();
        assert_eq!(gates.len(), 2);
        for gate in gates {
            let crossed = activ
                .iter()
                .filter(|device| {
                    device.x0 < gate.x0
                        && gate.x1 < device.x1
                        && gate.y0 + GAT_C.value <= device.y0
                        && device.y1 + GAT_C.value <= gate.y1
                })
                .count();
            assert_eq!(crossed, 2, "{gate:?}");
        }
    }

    #[test]
    fn the_well_holds_the_pmos_and_its_tap_alone() {
        for driver in [
            GateDriver::default(),
            sized(300, 300),
            sized(10_000, 10_000),
        ] {
            let cell = drawn(driver.clone());
            let well = cell.drawn_on(Layer::NWell)[0];
            let activ = cell.drawn_on(Layer::Activ);
            let inside = activ.iter().filter(|rect| rect.y0 >= well.y0).count();
            assert_eq!(inside, 3, "two PMOS and the NWell tap for {driver:?}");
            for rect in activ.iter().filter(|rect| rect.y1 <= well.y0) {
                assert!(well.y0 - rect.y1 >= NW_D.value, "{rect:?} for {driver:?}");
            }
        }
    }

    #[test]
    fn spacings_hold_the_rules() {
        // Gate contacts in the well gap, clear of both devices
        let contact_gap = (WELL_GAP - CNT_A.value) / 2;
        assert!(contact_gap >= CNT_E.value);
        assert!(contact_gap - CNT_D.value >= GAT_D.value);

        // The PMOS pSD clear of the NMOS gates, and the tap's pSD clear of them too
        assert!(WELL_GAP - PSD_I.value >= PSD_J.value);
        assert!(TAP_GAP - PSD_C1.value >= PSD_J.value);

        // Gate end caps clear of the taps' Activ
        assert!(TAP_GAP - GAT_C.value >= GAT_D.value);

        // The gate pads of the two inverters, and the Metal1 between A, YB and Y
        let inverter = Inverter { x: 0 };
        let contact = inverter.gate_contact(0);
        assert!(contact.grown(CNT_D.value).x1 >= inverter.gate() + LENGTH);
        assert!(contact.x1 - PAD_LENGTH + SIDE >= M1_B.value / 2);
        assert!(PAD_LENGTH * (CNT_A.value + 2 * M1_C1.value) >= M1_D.value * 1000);
        let next = Inverter {
            x: INVERTER_LENGTH + INVERTER_GAP,
        };
        assert!(
            next.gate_contact(0).grown(CNT_D.value).x0 - (inverter.gate() + LENGTH) >= GAT_B.value
        );
        assert!(next.strip_centre(0) - inverter.strip_centre(1) - CNT_A.value >= M1_B.value);

        // The source strips' Metal1 clear of the gate pads in the well gap
        assert!(contact_gap - M1_C1.value + CNT_C.value - M1_C1.value >= M1_B.value);

        // Two cells side by side
        assert!(2 * SIDE - 2 * PSD_C.value >= PSD_B.value);
        assert!(2 * SIDE >= ACT_B.value);
        assert!(2 * (PSD_B.value / 2 + PSD_C1.value) >= ACT_B.value);
        assert!(STRIP >= ACT_C.value);
    }

    #[test]
    fn every_shape_is_on_the_grid() {
        for driver in [GateDriver::default(), sized(300, 300), sized(2_345, 7_655)] {
            let cell = drawn(driver);
            for shape in &cell.shapes {
                for value in [shape.rect.x0, shape.rect.y0, shape.rect.x1, shape.rect.y1] {
                    assert_eq!(value % GRID, 0, "{shape:?}");
                }
            }
        }
    }
}
