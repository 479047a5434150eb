//! Delay-line cells

pub mod bit;

use crate::tech::Nm;

/// The kit's rppd at slow_hot over its typical value, 2 um wide, as the topology study's shunt step measures it.
pub const SHUNT_SLOW_HOT_FACTOR: f64 = 1.097;

/// The delay arm of one trombone bit: its cells and the cap_cmim fill of each node.
#[derive(Debug, Clone, PartialEq)]
pub struct DelayArm {
    /// Cell that draws the bit.
    pub cell: &'static str,
    /// Delay step of the bit, ps.
    pub step_ps: f64,
    /// Cells of the arm, one spiral each between two end half sections.
    pub cells: i64,
    /// Fill of a node beside an end half section, and of a node between two cells, fF, as trimmed on the
    /// drawn bit's own extraction (study/line.toml [[chosen.drawn_fill]]).
    pub end_node_ff: f64,
    pub inner_node_ff: f64,
}

/// The line's sizes, equal to the topology study's chosen candidate (study/line.toml [chosen]).
#[derive(Debug, Clone, PartialEq)]
pub struct Line {
    /// Series switch and arm shunt switch widths, um.
    pub series_switch_um: i64,
    pub shunt_switch_um: i64,
    /// Junction shunt at slow_hot, ohm, and its rppd width.
    pub junction_shunt_ohm_slow_hot: f64,
    pub junction_shunt_width: Nm,
    /// Space between the traces of neighbouring spirals.
    pub spiral_clearance: Nm,
    /// Length of the right-angle leg out of a spiral's lead side, and the route width.
    pub route_leg: Nm,
    pub route_width: Nm,
    /// Fine cells of the fine section.
    pub fine_cells: i64,
    /// The two bit cells' delay arms.
    pub arms: [DelayArm; 2],
}

impl Default for Line {
    fn default() -> Line {
        Line {
            series_switch_um: 100,
            shunt_switch_um: 25,
            junction_shunt_ohm_slow_hot: 300.0,
            junction_shunt_width: 2_000,
            spiral_clearance: 30_000,
            route_leg: 20_000,
            route_width: 8_000,
            fine_cells: 14,
            arms: [
                DelayArm {
                    cell: "trombone_bit_11",
                    step_ps: 11.0,
                    cells: 2,
                    end_node_ff: 40.9,
                    inner_node_ff: 47.1,
                },
                DelayArm {
                    cell: "trombone_bit_22",
                    step_ps: 22.0,
                    cells: 4,
                    end_node_ff: 51.0,
                    inner_node_ff: 57.9,
                },
            ],
        }
    }
}
