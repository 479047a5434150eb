//! MIM capacitor array

use crate::cell::{Cell, Direction, Port, PortUse, Subcircuit};
use crate::geometry::Rect;
use crate::primitives::{ParameterError, within};
use crate::spice::microns;
use crate::tech::*;

const CELL: &str = "mim_capacitor_array";

/// Space between the MIM of two units; the Metal5 plate runs on under it.
pub const UNIT_GAP: Nm = 1_200;

/// MIM enclosure of the Vmim cuts, wider than MIM.d so that TopMetal1 can stay inside the MIM.
const CUT_ENCLOSURE: Nm = 600;

/// Space between Vmim cuts, as the kit's cmim device draws them.
const CUT_SPACE: Nm = 840;

/// Inset of the TopMetal1 plate from the outer edge of the MIM.
const TOP_INSET: Nm = 100;

/// Metal5 tab below the array that carries BOT out from under the top plate.
pub const TAB: Nm = 2_000;

/// Space between the two arrays of a pair.
pub const PAIR_GAP: Nm = 2_000;

/// Parameters of the MIM capacitor array.
#[derive(Debug, Clone, PartialEq, Eq, Hash)]
pub struct MimCapacitorArray {
    /// Side of one square unit, nm.
    pub unit_side_nm: Nm,
    /// Rows and columns of units.
    pub rows: i64,
    pub columns: i64,
}

impl Default for MimCapacitorArray {
    fn default() -> MimCapacitorArray {
        MimCapacitorArray {
            unit_side_nm: 18_500,
            rows: 2,
            columns: 2,
        }
    }
}

impl MimCapacitorArray {
    fn check(&self) -> Result<(), ParameterError> {
        let largest = (MIM_LARGEST_UM2 as f64).sqrt() as Nm * 1000;
        within(CELL, "unit_side_nm", self.unit_side_nm, 2_000, largest)?;
        within(CELL, "rows", self.rows, 1, 8)?;
        within(CELL, "columns", self.columns, 1, 8)?;
        if self.unit_side_nm % (2 * GRID) != 0 {
            return Err(ParameterError {
                cell: CELL,
                parameter: "unit_side_nm",
                value: self.unit_side_nm,
                reason: format!("it must be a multiple of {} nm", 2 * GRID),
            });
        }
        Ok(())
    }

    /// Ports in schematic order, the top plate first.
    pub fn ports() -> Vec<Port> {
        vec![
            Port::new("TOP", Direction::InOut, PortUse::Analog),
            Port::new("BOT", Direction::InOut, PortUse::Analog),
        ]
    }

    /// Capacitance of the whole array at the typical corner from the kit's area and perimeter values, farad.
    pub fn capacitance_farad(&self) -> f64 {
        let side = self.unit_side_nm as f64 * 1e-9;
        let units = (self.rows * self.columns) as f64;
        units * (MIM_AREA_F_M2 * side * side + MIM_PERIMETER_F_M * 4.0 * side)
    }

    /// Build the array with all its views.
    pub fn generate(&self) -> Result<Cell, ParameterError> {
        self.check()?;
        let mut cell = Cell::new(CELL, MimCapacitorArray::ports(), self.schematic());
        self.draw(&mut cell);
        cell.normalise();
        Ok(cell)
    }

    fn schematic(&self) -> Subcircuit {
        let units = self.rows * self.columns;
        let lines = (1..=units)
            .map(|unit| {
                format!(
                    "XC{unit} TOP BOT cap_cmim w={} l={}",
                    microns(self.unit_side_nm),
                    microns(self.unit_side_nm)
                )
            })
            .collect();
        Subcircuit {
            name: CELL.to_string(),
            ports: MimCapacitorArray::ports()
                .into_iter()
                .map(|port| port.name)
                .collect(),
            comments: vec![
                format!(
                    "MIM capacitor array, {} by {} units of cap_cmim {} um square",
                    self.rows,
                    self.columns,
                    self.unit_side_nm as f64 / 1000.0
                ),
                format!(
                    "{:.3} pF at 1.5 fF/um2 and 0.04 fF/um of edge, TOP on one TopMetal1 plate, BOT on one Metal5 plate",
                    self.capacitance_farad() * 1e12
                ),
            ],
            lines,
        }
    }

    fn draw(&self, cell: &mut Cell) {
        let side = self.unit_side_nm;
        let pitch = side + UNIT_GAP;

        // Units, each a MIM with its Vmim cuts
        for row in 0..self.rows {
            for column in 0..self.columns {
                let mim = Rect::new(
                    column * pitch,
                    row * pitch,
                    column * pitch + side,
                    row * pitch + side,
                );
                cell.add(Layer::Mim, mim);
                cell.add_cut_array(
                    Layer::Vmim,
                    mim,
                    CUT_ENCLOSURE,
                    TV1_A.value,
                    CUT_SPACE,
                    CUT_SPACE,
                );
            }
        }

        // Plates: TopMetal1 over every cut, Metal5 under every MIM with a tab for BOT
        let array = Rect::new(
            0,
            0,
            self.columns * pitch - UNIT_GAP,
            self.rows * pitch - UNIT_GAP,
        );
        cell.add_pin("TOP", Layer::TopMetal1, array.grown(-TOP_INSET));
        let bottom = array.grown(MIM_C.value);
        cell.add_pin(
            "BOT",
            Layer::Metal5,
            Rect::new(bottom.x0, bottom.y0 - TAB, bottom.x1, bottom.y1),
        );
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::primitives::assert_refused;

    fn drawn(array: MimCapacitorArray) -> Cell {
        match array.generate() {
            Ok(cell) => cell,
            Err(error) => panic!("{array:?} was refused: {error}"),
        }
    }

    fn refused(array: MimCapacitorArray, parameter: &str) {
        assert_refused(&array, array.generate(), parameter);
    }

    fn with(change: impl Fn(&mut MimCapacitorArray)) -> MimCapacitorArray {
        let mut array = MimCapacitorArray::default();
        change(&mut array);
        array
    }

    #[test]
    fn default_array_is_drawn() {
        let cell = drawn(MimCapacitorArray::default());
        assert_eq!(cell.schematic.ports, vec!["TOP", "BOT"]);
        assert_eq!(cell.schematic.lines.len(), 4);
        assert_eq!(
            cell.schematic.lines[0],
            "XC1 TOP BOT cap_cmim w=18.5u l=18.5u"
        );
    }

    #[test]
    fn default_array_holds_about_2_pf() {
        // 4 x (1.5 fF/um2 x 342.25 um2 + 0.04 fF/um x 74 um) = 4 x 516.3 fF = 2.065 pF
        let farad = MimCapacitorArray::default().capacitance_farad();
        assert!((farad - 2.0653e-12).abs() < 1e-15, "{farad}");
    }

    #[test]
    fn parameters_just_past_each_bound_are_refused() {
        refused(with(|a| a.unit_side_nm = 1_990), "unit_side_nm");
        refused(with(|a| a.unit_side_nm = 75_010), "unit_side_nm");
        refused(with(|a| a.unit_side_nm = 18_505), "unit_side_nm");
        refused(with(|a| a.rows = 0), "rows");
        refused(with(|a| a.rows = 9), "rows");
        refused(with(|a| a.columns = 0), "columns");
        refused(with(|a| a.columns = 9), "columns");
        drawn(with(|a| a.unit_side_nm = 2_000));
        drawn(with(|a| a.unit_side_nm = 75_000));
    }

    #[test]
    fn cuts_keep_their_enclosures() {
        let cell = drawn(MimCapacitorArray::default());
        let mims: Vec<Rect> = cell
            .shapes
            .iter()
            .filter(|shape| shape.layer == Layer::Mim)
            .map(|shape| shape.rect)
            .collect();
        let top = cell.pins.iter().find(|pin| pin.port == "TOP").unwrap().rect;
        let cuts: Vec<Rect> = cell
            .shapes
            .iter()
            .filter(|shape| shape.layer == Layer::Vmim)
            .map(|shape| shape.rect)
            .collect();
        assert!(!cuts.is_empty());
        for cut in &cuts {
            assert!(mims.iter().any(|mim| {
                cut.x0 - mim.x0 >= MIM_D.value
                    && mim.x1 - cut.x1 >= MIM_D.value
                    && cut.y0 - mim.y0 >= MIM_D.value
                    && mim.y1 - cut.y1 >= MIM_D.value
            }));
            assert!(cut.x0 - top.x0 >= TV1_D.value && top.x1 - cut.x1 >= TV1_D.value);
            assert!(cut.y0 - top.y0 >= TV1_D.value && top.y1 - cut.y1 >= TV1_D.value);
        }
    }

    #[test]
    fn spacings_hold_the_rules() {
        assert!(UNIT_GAP >= MIM_B.value);
        assert!(CUT_ENCLOSURE >= MIM_D.value);
        assert!(CUT_ENCLOSURE - TOP_INSET >= TV1_D.value);
        assert!(CUT_SPACE >= TV1_A.value);
        assert!(2_000 >= MIM_A.value);
    }

    #[test]
    fn every_shape_is_on_the_grid() {
        let cell = drawn(MimCapacitorArray::default());
        for shape in &cell.shapes {
            for value in [shape.rect.x0, shape.rect.y0, shape.rect.x1, shape.rect.y1] {
                assert_eq!(value % GRID, 0, "{shape:?}");
            }
        }
    }
}
