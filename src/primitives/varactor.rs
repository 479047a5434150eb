//! MOS capacitance array

use crate::cell::{Cell, Direction, Port, PortUse, Subcircuit};
use crate::geometry::{Rect, cut_row};
use crate::primitives::switch::{RING_CLEARANCE, draw_ring};
use crate::primitives::{ParameterError, on_grid, within};
use crate::spice::microns;
use crate::tech::*;

const CELL: &str = "mos_capacitance_array";

/// Shortest gate, because at 0.13 um the overlap capacitance holds the tuning ratio near 1.5.
pub const SHORTEST_GATE: Nm = 300;

/// Source and drain strip: one contact and its space to the gate on each side.
const STRIP: Nm = CNT_A.value + 2 * CNT_F.value;

/// Space between the Activ of two units in a row.
pub const UNIT_GAP: Nm = 500;

/// Height of the gate bus above the fingers: one contact and its GatPoly enclosure.
const GATE_BUS: Nm = CNT_A.value + 2 * CNT_D.value;

/// Width of the LINE bus, Metal1 under Metal2 joined by a Via1 array.
pub const LINE_WIDTH: Nm = 1_000;

/// Space from the gate end caps to the LINE bus.
const LINE_GAP: Nm = 200;

/// Space between rows, from one row's gate bus to the next row's LINE bus.
const ROW_GAP: Nm = 400;

/// Width of the straps that join the rows' buses, and their space to the rows.
const STRAP_WIDTH: Nm = 1_000;
const STRAP_GAP: Nm = 400;

/// Parameters of the MOS capacitance array.
#[derive(Debug, Clone, PartialEq, Eq, Hash)]
pub struct MosCapacitanceArray {
    /// Width of one gate finger, nm.
    pub finger_width_nm: Nm,
    /// Gate length, nm.
    pub length_nm: Nm,
    /// Gate fingers of one unit.
    pub fingers: i64,
    /// Rows and columns of units.
    pub rows: i64,
    pub columns: i64,
}

// Draw fingers of 1.1 um, not 1 um, because the extracted device swings 9 % less than the schematic's:
// 15 um of gate gave 48.7 fF at tt in the schematic and 44.2 fF extracted.
impl Default for MosCapacitanceArray {
    fn default() -> MosCapacitanceArray {
        MosCapacitanceArray {
            finger_width_nm: 1_100,
            length_nm: 300,
            fingers: 5,
            rows: 1,
            columns: 3,
        }
    }
}

impl MosCapacitanceArray {
    fn check(&self) -> Result<(), ParameterError> {
        within(CELL, "finger_width_nm", self.finger_width_nm, 500, 5_000)?;
        within(CELL, "length_nm", self.length_nm, SHORTEST_GATE, 2_000)?;
        within(CELL, "fingers", self.fingers, 1, 20)?;
        within(CELL, "rows", self.rows, 1, 8)?;
        within(CELL, "columns", self.columns, 1, 16)?;
        for (parameter, value) in [
            ("finger_width_nm", self.finger_width_nm),
            ("length_nm", self.length_nm),
        ] {
            on_grid(CELL, parameter, value)?;
        }
        Ok(())
    }

    /// Ports in schematic order.
    pub fn ports() -> Vec<Port> {
        vec![
            Port::new("LINE", Direction::InOut, PortUse::Analog),
            Port::new("TUNE", Direction::InOut, PortUse::Analog),
            Port::new("VSS", Direction::InOut, PortUse::Ground),
        ]
    }

    /// Total gate width of one unit, nm.
    pub fn unit_width(&self) -> Nm {
        self.fingers * self.finger_width_nm
    }

    /// Drawn gate area of the whole array, square metres.
    pub fn gate_area_m2(&self) -> f64 {
        let units = (self.rows * self.columns) as f64;
        units * self.unit_width() as f64 * 1e-9 * self.length_nm as f64 * 1e-9
    }

    /// Build the array with all its views.
    pub fn generate(&self) -> Result<Cell, ParameterError> {
        self.check()?;
        let mut cell = Cell::new(CELL, MosCapacitanceArray::ports(), self.schematic());
        self.draw(&mut cell);
        cell.normalise();
        Ok(cell)
    }

    fn schematic(&self) -> Subcircuit {
        let units = self.rows * self.columns;
        let mut lines = Vec::new();
        for unit in 1..=units {
            lines.push(format!(
                "XM{unit} LINE TUNE LINE VSS sg13_lv_nmos w={} l={} ng={}",
                microns(self.unit_width()),
                microns(self.length_nm),
                self.fingers
            ));
        }
        Subcircuit {
            name: CELL.to_string(),
            ports: MosCapacitanceArray::ports()
                .into_iter()
                .map(|port| port.name)
                .collect(),
            comments: vec![
                format!(
                    "MOS varactor, {} by {} units of sg13_lv_nmos W = {} um in {} fingers of {} um, L = {} um",
                    self.rows,
                    self.columns,
                    self.unit_width() as f64 / 1000.0,
                    self.fingers,
                    self.finger_width_nm as f64 / 1000.0,
                    self.length_nm as f64 / 1000.0
                ),
                "Drain and source on LINE, gates on TUNE, body and substrate ring at VSS"
                    .to_string(),
                format!(
                    "LINE runs on Metal1 under Metal2, {} um wide, below every row",
                    LINE_WIDTH as f64 / 1000.0
                ),
            ],
            lines,
        }
    }

    fn active_length(&self) -> Nm {
        self.fingers * self.length_nm + (self.fingers + 1) * STRIP
    }

    fn row_length(&self) -> Nm {
        self.columns * self.active_length() + (self.columns - 1) * UNIT_GAP
    }

    fn row_height(&self) -> Nm {
        LINE_WIDTH + LINE_GAP + GAT_C.value + self.finger_width_nm + GAT_C.value + GATE_BUS
    }

    fn draw(&self, cell: &mut Cell) {
        let pitch = self.row_height() + ROW_GAP;
        let mut tune_bars = Vec::new();
        let mut line_bars = Vec::new();
        for row in 0..self.rows {
            let (tune, line) = self.draw_row(cell, row * pitch);
            tune_bars.push(tune);
            line_bars.push(line);
        }
        cell.add_pin("TUNE", Layer::Metal1, tune_bars[0]);
        cell.add_pin("LINE", Layer::Metal2, line_bars[0]);

        // Join the rows, TUNE on a Metal1 strap at the left and LINE on a Metal2 strap at the right
        if self.rows > 1 {
            let top = tune_bars[tune_bars.len() - 1].y1;
            let bottom = line_bars[0].y0;
            let tune_strap = Rect::new(-STRAP_GAP - STRAP_WIDTH, tune_bars[0].y0, -STRAP_GAP, top);
            cell.add(Layer::Metal1, tune_strap);
            for bar in &tune_bars {
                cell.add(
                    Layer::Metal1,
                    Rect::new(tune_strap.x0, bar.y0, bar.x0, bar.y1),
                );
            }
            let right = self.row_length() + STRAP_GAP;
            let line_strap = Rect::new(
                right,
                bottom,
                right + STRAP_WIDTH,
                line_bars[line_bars.len() - 1].y1,
            );
            cell.add(Layer::Metal2, line_strap);
            for bar in &line_bars {
                cell.add(
                    Layer::Metal2,
                    Rect::new(bar.x1, bar.y0, line_strap.x1, bar.y1),
                );
            }
        }

        // Substrate ring around everything
        let inner = cell.bounds().grown(RING_CLEARANCE);
        draw_ring(cell, inner);
    }

    /// Draw one row of units with its LINE bus below and its gate bus above; return the TUNE and LINE bars.
    fn draw_row(&self, cell: &mut Cell, y: Nm) -> (Rect, Rect) {
        let length = self.length_nm;
        let pitch = length + STRIP;
        let height = self.finger_width_nm;
        let line_top = y + LINE_WIDTH;
        let active_y0 = line_top + LINE_GAP + GAT_C.value;
        let active_y1 = active_y0 + height;
        let bus_y0 = active_y1 + GAT_C.value;
        let bus_y1 = bus_y0 + GATE_BUS;
        let contacts = cut_row(
            active_y0 + CNT_C.value,
            active_y1 - CNT_C.value,
            CNT_A.value,
            CNT_B.value,
        );
        let contacts_top = contacts[contacts.len() - 1] + CNT_A.value + M1_C1.value;

        // Units, each its own Activ with its fingers and strips
        let mut strips = Vec::new();
        let mut gates = Vec::new();
        for column in 0..self.columns {
            let x0 = column * (self.active_length() + UNIT_GAP);
            cell.add(
                Layer::Activ,
                Rect::new(x0, active_y0, x0 + self.active_length(), active_y1),
            );
            for finger in 0..self.fingers {
                let x = x0 + finger * pitch + STRIP;
                let gate = Rect::new(x, active_y0 - GAT_C.value, x + length, bus_y1);
                cell.add(Layer::GatPoly, gate);
                gates.push(gate);
            }
            for strip in 0..=self.fingers {
                strips.push(x0 + strip * pitch + STRIP / 2);
            }
        }

        // Gate bus along the row, contacted all along under the TUNE bar
        let first_gate = gates[0].x0;
        let last_gate = gates[gates.len() - 1].x1;
        let bus = Rect::new(first_gate, bus_y0, last_gate, bus_y1);
        cell.add(Layer::GatPoly, bus);
        for x in cut_row(
            bus.x0 + CNT_D.value,
            bus.x1 - CNT_D.value,
            CNT_A.value,
            CNT_B.value,
        ) {
            cell.add(
                Layer::Cont,
                Rect::new(
                    x,
                    bus_y0 + CNT_D.value,
                    x + CNT_A.value,
                    bus_y1 - CNT_D.value,
                ),
            );
        }
        cell.add(Layer::Metal1, bus);

        // Source and drain strips down to the LINE bus
        for &centre in &strips {
            for &contact in &contacts {
                cell.add(
                    Layer::Cont,
                    Rect::new(
                        centre - CNT_A.value / 2,
                        contact,
                        centre + CNT_A.value / 2,
                        contact + CNT_A.value,
                    ),
                );
            }
            cell.add(
                Layer::Metal1,
                Rect::new(
                    centre - CNT_A.value / 2,
                    line_top,
                    centre + CNT_A.value / 2,
                    contacts_top,
                ),
            );
        }
        let line = Rect::new(
            strips[0] - CNT_A.value / 2,
            y,
            strips[strips.len() - 1] + CNT_A.value / 2,
            line_top,
        );
        cell.add(Layer::Metal1, line);
        cell.add(Layer::Metal2, line);
        cell.add_cut_array(
            Layer::Via1,
            line,
            V1_C1.value,
            V1_A.value,
            V1_B.value,
            V1_B.value,
        );
        (bus, line)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::primitives::assert_refused;

    fn drawn(array: MosCapacitanceArray) -> Cell {
        match array.generate() {
            Ok(cell) => cell,
            Err(error) => panic!("{array:?} was refused: {error}"),
        }
    }

    fn refused(array: MosCapacitanceArray, parameter: &str) {
        assert_refused(&array, array.generate(), parameter);
    }

    fn with(change: impl Fn(&mut MosCapacitanceArray)) -> MosCapacitanceArray {
        let mut array = MosCapacitanceArray::default();
        change(&mut array);
        array
    }

    #[test]
    fn default_array_is_drawn() {
        let cell = drawn(MosCapacitanceArray::default());
        assert_eq!(cell.name, "mos_capacitance_array");
        assert_eq!(cell.schematic.ports, vec!["LINE", "TUNE", "VSS"]);
        assert_eq!(cell.schematic.lines.len(), 3);
        assert_eq!(
            cell.schematic.lines[0],
            "XM1 LINE TUNE LINE VSS sg13_lv_nmos w=5.5u l=0.3u ng=5"
        );
        let bounds = cell.bounds();
        assert_eq!((bounds.x0, bounds.y0), (0, 0));
    }

    #[test]
    fn gate_area_is_16_5_um_by_0_3_um() {
        let area = MosCapacitanceArray::default().gate_area_m2();
        assert!((area - 4.95e-12).abs() < 1e-18, "{area}");
    }

    #[test]
    fn parameters_just_past_each_bound_are_refused() {
        refused(with(|a| a.length_nm = 295), "length_nm");
        refused(with(|a| a.length_nm = 2_005), "length_nm");
        refused(with(|a| a.finger_width_nm = 495), "finger_width_nm");
        refused(with(|a| a.finger_width_nm = 5_005), "finger_width_nm");
        refused(with(|a| a.fingers = 0), "fingers");
        refused(with(|a| a.fingers = 21), "fingers");
        refused(with(|a| a.rows = 0), "rows");
        refused(with(|a| a.rows = 9), "rows");
        refused(with(|a| a.columns = 0), "columns");
        refused(with(|a| a.columns = 17), "columns");
        refused(with(|a| a.length_nm = 302), "length_nm");
        drawn(with(|a| a.length_nm = 300));
        drawn(with(|a| a.length_nm = 2_000));
        drawn(with(|a| a.finger_width_nm = 500));
        drawn(with(|a| {
            a.fingers = 20;
            a.rows = 8;
            a.columns = 16;
        }));
    }

    #[test]
    fn rows_get_their_straps() {
        let cell = drawn(with(|a| a.rows = 3));
        assert_eq!(cell.schematic.lines.len(), 9);
        let metal2 = cell
            .shapes
            .iter()
            .filter(|shape| shape.layer == Layer::Metal2)
            .count();
        assert_eq!(
            metal2,
            3 + 1 + 1 + 3,
            "three bars, the pin, a strap and three joints"
        );
    }

    #[test]
    fn every_strip_reaches_the_line_bus() {
        let array = MosCapacitanceArray::default();
        let cell = drawn(array.clone());
        let strips = cell
            .shapes
            .iter()
            .filter(|shape| shape.layer == Layer::Metal1 && shape.rect.width() == CNT_A.value)
            .count() as i64;
        assert_eq!(strips, array.columns * (array.fingers + 1));
    }

    #[test]
    fn spacings_hold_the_rules() {
        // Strips, gate bus and units
        assert!(STRIP >= ACT_C.value);
        assert!(UNIT_GAP >= ACT_B.value);
        assert!(GAT_C.value >= GAT_D.value);
        assert!(GAT_C.value + CNT_D.value >= CNT_E.value);

        // The strips' Metal1 ends below the gate bus's Metal1 by at least M1_B
        let array = MosCapacitanceArray::default();
        let top_contact = array.finger_width_nm - CNT_C.value;
        assert!(array.finger_width_nm + GAT_C.value - (top_contact + M1_C1.value) >= M1_B.value);

        // Rows and straps
        assert!(ROW_GAP >= M1_B.value);
        assert!(STRAP_GAP >= M1_B.value);
    }

    #[test]
    fn every_shape_is_on_the_grid() {
        for array in [MosCapacitanceArray::default(), with(|a| a.rows = 2)] {
            let cell = drawn(array);
            for shape in &cell.shapes {
                for value in [shape.rect.x0, shape.rect.y0, shape.rect.x1, shape.rect.y1] {
                    assert_eq!(value % GRID, 0, "{shape:?}");
                }
            }
        }
    }
}
