//! Trombone bit

use std::collections::BTreeMap;

use crate::cell::{Cell, Direction, PinAt, Placement, Port, PortUse, Subcircuit};
use crate::geometry::{Orientation, Rect};
use crate::line::{DelayArm, Line, SHUNT_SLOW_HOT_FACTOR};
use crate::primitives::gate_driver::GateDriver;
use crate::primitives::mim::MimCapacitorArray;
use crate::primitives::rppd::Rppd;
use crate::primitives::spiral::{LEAD_IN, Spiral, line_sizes};
use crate::primitives::switch::Switch;
use crate::primitives::{ParameterError, within};
use crate::spice::microns;
use crate::tech::*;

/// Side of the via stack where a switch bus meets a route, and its space to the switch cell.
const LANDING: Nm = 8_000;
const LANDING_GAP: Nm = 1_000;

/// Shift between two switches stacked in one column, so that their CTRL lines pass each other.
const COLUMN_SHIFT: Nm = 3_000;

/// Centre-line distance of the through track below the delay track at the junctions.
const TRACK_PITCH: Nm = 40_000;

/// Space between the two tracks of the channel, centre to centre.
const CHANNEL_TRACKS: Nm = 124_000;

/// Space between a switch cell and the spirals' shields above it.
const SHIELD_GAP: Nm = 3_800;

/// Bottom band: the VSS bus, the two gate-level buses and the gate driver, y of each, nm.
const VSS_BUS: (Nm, Nm) = (3_000, 5_000);
const OFF_BUS: (Nm, Nm) = (7_000, 8_000);
const ON_BUS: (Nm, Nm) = (9_500, 10_500);
const DRIVER_AT: (Nm, Nm) = (10_000, 13_000);
const SPIRALS_FROM: Nm = 22_000;

/// Width of a gate-level line from a switch's CTRL to its bus.
const CONTROL_LINE: Nm = 300;

/// Ports in schematic order.
pub fn ports() -> Vec<Port> {
    vec![
        Port::new("IN", Direction::InOut, PortUse::Analog),
        Port::new("OUT", Direction::InOut, PortUse::Analog),
        Port::new("B", Direction::Input, PortUse::Signal),
        Port::new("VDD", Direction::InOut, PortUse::Power),
        Port::new("VSS", Direction::InOut, PortUse::Ground),
    ]
}

/// Side of a square cap_cmim of a capacitance, nm, on the 10 nm grid of the MIM array.
pub fn mim_side(farad: f64) -> Nm {
    let area = MIM_AREA_F_M2 * 1e-12;
    let edge = 4.0 * MIM_PERIMETER_F_M * 1e-6;
    let side_um = (-edge + (edge * edge + 4.0 * area * farad).sqrt()) / (2.0 * area);
    ((side_um * 100.0).round() as Nm) * 10
}

/// One spiral of the delay arm or the through arm, with its role and where it is drawn.
struct Placed {
    name: String,
    spiral: Spiral,
    cell: Cell,
    orientation: Orientation,
    at: (Nm, Nm),
}

impl Placed {
    /// Side of the cell with its shield.
    fn side(&self) -> Nm {
        self.cell.bounds().width()
    }

    /// A pad's rectangle in the bit.
    fn pad(&self, port: &str) -> Rect {
        let pin = self
            .cell
            .pins
            .iter()
            .find(|pin| pin.port == port)
            .expect("a spiral has LA and LB pins");
        pin.rect
            .oriented(self.orientation)
            .translated(self.at.0, self.at.1)
    }

    /// Put the turned cell's lower left corner at a point.
    fn put(&mut self, x: Nm, y: Nm) {
        let turned = self.cell.bounds().oriented(self.orientation);
        self.at = (x - turned.x0, y - turned.y0);
    }

    /// The cell's outline with its shield, in the bit.
    fn bounds(&self) -> Rect {
        self.cell
            .bounds()
            .oriented(self.orientation)
            .translated(self.at.0, self.at.1)
    }
}

/// A switch and the route ends of its terminals.
struct SwitchBlock {
    at: (Nm, Nm),
    size: (Nm, Nm),
    control: (Nm, Nm),
}

/// Draw the metals and cuts from one metal up to another over a rectangle.
fn via_stack(cell: &mut Cell, area: Rect, from: Layer, to: Layer) {
    let stack = [
        (
            Layer::Metal1,
            Layer::Via1,
            V1_A.value,
            V1_B1.value,
            V1_C1.value,
        ),
        (
            Layer::Metal2,
            Layer::Via2,
            VN_A.value,
            VN_B1.value,
            VN_C1.value,
        ),
        (
            Layer::Metal3,
            Layer::Via3,
            VN_A.value,
            VN_B1.value,
            VN_C1.value,
        ),
        (
            Layer::Metal4,
            Layer::Via4,
            VN_A.value,
            VN_B1.value,
            VN_C1.value,
        ),
        (
            Layer::Metal5,
            Layer::TopVia1,
            TV1_A.value,
            TV1_A.value,
            TV1_D.value,
        ),
        (
            Layer::TopMetal1,
            Layer::TopVia2,
            TV2_A.value,
            TV2_B.value,
            TV2_C.value,
        ),
    ];
    let mut drawing = false;
    for (metal, cut, size, space, enclosure) in stack {
        drawing |= metal == from;
        if !drawing {
            continue;
        }
        cell.add(metal, area);
        if metal == to {
            return;
        }
        cell.add_cut_array(cut, area, enclosure, size, space, space);
    }
    cell.add(Layer::TopMetal2, area);
}

impl Line {
    fn check(&self, arm: &DelayArm) -> Result<(), ParameterError> {
        let cell = arm.cell;
        within(cell, "cells", arm.cells, 2, 4)?;
        if arm.cells % 2 != 0 {
            return Err(ParameterError {
                cell,
                parameter: "cells",
                value: arm.cells,
                reason: "an arm folds into a U of two equal columns and one spiral over the channel, so it holds an even number of cells".to_string(),
            });
        }
        within(cell, "series_switch_um", self.series_switch_um, 50, 200)?;
        within(cell, "shunt_switch_um", self.shunt_switch_um, 10, 50)?;
        within(cell, "route_width", self.route_width, TM2_A.value, 20_000)?;
        within(cell, "route_leg", self.route_leg, 20_000, 60_000)?;
        within(
            cell,
            "spiral_clearance",
            self.spiral_clearance,
            30_000,
            80_000,
        )?;
        Ok(())
    }

    /// The junction shunt's rppd, drawn for its slow_hot value at the typical sheet resistance.
    pub fn junction_shunt(&self) -> Rppd {
        Rppd::for_ohm(
            self.junction_shunt_ohm_slow_hot / SHUNT_SLOW_HOT_FACTOR,
            self.junction_shunt_width,
        )
    }

    /// Build both bit cells.
    pub fn bits(&self) -> Result<Vec<Cell>, ParameterError> {
        self.arms.iter().map(|arm| self.bit(arm)).collect()
    }

    /// Build one trombone bit with all its views.
    pub fn bit(&self, arm: &DelayArm) -> Result<Cell, ParameterError> {
        self.check(arm)?;
        let suffix = arm.cell.rsplit('_').next().unwrap_or("");
        let sizes: BTreeMap<String, Spiral> = line_sizes()?.into_iter().collect();
        let spiral = |role: &str| -> Result<(String, Spiral, Cell), ParameterError> {
            let name = format!("spiral_{role}");
            let spiral = sizes[&name].clone();
            let cell = spiral.generate_as(&name)?;
            Ok((name, spiral, cell))
        };
        let series = Switch::of_width_um(self.series_switch_um)
            .generate_as(&format!("switch_w{}", self.series_switch_um))?;
        let shunt = Switch::of_width_um(self.shunt_switch_um)
            .generate_as(&format!("switch_w{}", self.shunt_switch_um))?;
        let driver = GateDriver::default().generate()?;

        let empty = Subcircuit {
            name: arm.cell.to_string(),
            ports: Vec::new(),
            comments: Vec::new(),
            lines: Vec::new(),
        };
        let mut bit = Cell::new(arm.cell, ports(), empty);
        let mut lines: Vec<String> = Vec::new();
        let mut subcircuits: Vec<Subcircuit> = Vec::new();
        let mut keep = |cell: &Cell| {
            for subcircuit in cell
                .subcircuits
                .iter()
                .chain(std::iter::once(&cell.schematic))
            {
                if !subcircuits
                    .iter()
                    .any(|known| known.name == subcircuit.name)
                {
                    subcircuits.push(subcircuit.clone());
                }
            }
        };
        keep(&driver);
        keep(&series);
        keep(&shunt);

        // Spirals of the delay arm in path order: an end, the cells, an end
        let mut roles = vec![format!("delay_end_{suffix}")];
        roles.extend((1..arm.cells).map(|_| format!("delay_cell_{suffix}")));
        roles.push(format!("delay_end_{suffix}"));
        let side_count = (roles.len() - 1) / 2;
        let right_from = roles.len() - side_count;
        let mut path: Vec<Placed> = Vec::new();
        for role in &roles {
            let (name, spiral, cell) = spiral(role)?;
            keep(&cell);
            path.push(Placed {
                name,
                spiral,
                cell,
                orientation: Orientation::R0,
                at: (0, 0),
            });
        }
        let (through_name, through_spiral, through_cell) = spiral("junction")?;
        keep(&through_cell);

        // Columns: the left one rises with its leads facing right, the right one falls with its leads facing left
        let margin = (path[0].side() - path[0].spiral.outer_nm) / 2;
        let column_gap = self.spiral_clearance - 2 * margin;
        let left_width = path[..side_count]
            .iter()
            .map(Placed::side)
            .max()
            .unwrap_or(0);
        let right_width = path[right_from..]
            .iter()
            .map(Placed::side)
            .max()
            .unwrap_or(0);
        let reach = self.route_leg + self.route_width / 2;
        let pad_inset = pad_inset(&path[0].cell);
        let left_track = left_width - pad_inset + reach;
        let right_track = left_track + CHANNEL_TRACKS;
        let right_edge = right_track + reach - pad_inset;

        // Through arm's spiral under the channel with its leads up, and the two junction tracks above it
        let through_side = through_cell.bounds().width();
        let channel_centre = (left_track + right_track) / 2;
        let mut through = Placed {
            name: through_name,
            spiral: through_spiral,
            cell: through_cell,
            orientation: Orientation::R180,
            at: (0, 0),
        };
        through.put(channel_centre - through_side / 2, SPIRALS_FROM);
        let through_top = through.bounds().y1;
        let through_track = through_top - pad_inset + reach;
        let delay_track = through_track + TRACK_PITCH;
        let columns_from = delay_track + series.bounds().height() + SHIELD_GAP;

        let mut y = columns_from;
        for placed in path[..side_count].iter_mut() {
            placed.orientation = Orientation::M135;
            let side = placed.side();
            placed.put(left_width - side, y);
            y += side + column_gap;
        }
        let mut y = columns_from;
        for placed in path[right_from..].iter_mut().rev() {
            placed.orientation = Orientation::R270;
            placed.put(right_edge, y);
            y += placed.side() + column_gap;
        }

        // The middle spiral of an odd arm closes the U over the channel, its leads down
        if side_count + 1 == right_from {
            if let Some(top_exit) = path[..side_count].last().map(|placed| placed.pad("LB")) {
                let top = &mut path[side_count];
                top.orientation = Orientation::R0;
                let side = top.side();
                top.put(
                    channel_centre - side / 2,
                    top_exit.centre_y() + reach - pad_inset,
                );
            }
        }
        // An arm of five spirals alternates across a top track instead of stacking its columns: the second and
        // fourth spirals face down at the corners of the U and the middle one faces up between them, so that no
        // link climbs a column
        let alternating = path.len() == 5;
        let mut top_track = 0;
        if alternating {
            // Middle spiral on the shield level above the switches, its leads up at the channel's centre
            let middle = &mut path[2];
            middle.orientation = Orientation::R180;
            let side = middle.side();
            let shunt_top = delay_track - pin_of(&shunt, "A").centre_y() + shunt.bounds().height();
            middle.put(channel_centre - side / 2, shunt_top + SHIELD_GAP);
            let middle_pads = middle.pad("LA").y1;
            top_track = middle_pads + reach;
            let corner_pads = top_track + reach;

            // Corner spirals: the entry pad of the second on the left track, the exit pad of the fourth on the right
            for (index, port, x) in [(1, "LB", left_track), (3, "LA", right_track)] {
                let corner = &mut path[index];
                corner.orientation = Orientation::R0;
                corner.put(0, 0);
                let pad = corner.pad(port);
                corner.at = (
                    corner.at.0 + x - pad.centre_x(),
                    corner.at.1 + corner_pads - pad.y0,
                );
            }

            // Raise the top row until its turns keep the clearance to the end spirals' turns
            let lift = [(0, 1), (4, 3)]
                .iter()
                .map(|&(end, corner)| {
                    clearance_lift(&path[end], &path[corner], self.spiral_clearance)
                })
                .max()
                .unwrap_or(0);
            if lift > 0 {
                let lift = (lift + GRID - 1) / GRID * GRID;
                for index in 1..4 {
                    path[index].at.1 += lift;
                }
                top_track += lift;
            }
        }

        for placed in path.iter().chain(std::iter::once(&through)) {
            bit.place_oriented(
                &placed.cell,
                placed.orientation,
                placed.at.0,
                placed.at.1,
                |port| port.to_string(),
            );
        }
        bit.pins.clear();

        // Switches: series switches enter on the left and leave on the right, at both junctions
        let width = |cell: &Cell| cell.bounds().width();
        let series_width = width(&series);
        let a_pin = pin_of(&series, "A");
        let b_pin = pin_of(&series, "B");
        let landing_offset = LANDING_GAP + LANDING;
        let delay_entry = SwitchBlock::series(
            &mut bit,
            "XSDA",
            &series,
            (
                left_track - series_width - landing_offset + LANDING / 2,
                delay_track - b_pin.centre_y(),
            ),
        );
        let through_entry = SwitchBlock::series(
            &mut bit,
            "XSTA",
            &series,
            (
                left_track + COLUMN_SHIFT - series_width - landing_offset + LANDING / 2,
                through_track - b_pin.centre_y(),
            ),
        );
        let delay_exit = SwitchBlock::series(
            &mut bit,
            "XSDB",
            &series,
            (
                right_track + landing_offset - LANDING / 2,
                delay_track - a_pin.centre_y(),
            ),
        );
        let through_exit = SwitchBlock::series(
            &mut bit,
            "XSTB",
            &series,
            (
                right_track + COLUMN_SHIFT + landing_offset - LANDING / 2,
                through_track - a_pin.centre_y(),
            ),
        );

        // Arm shunt switches beside the arm ends, each landing on its arm's route
        let shunt_a = pin_of(&shunt, "A");
        let delay_shunt_entry = SwitchBlock::shunt(
            &mut bit,
            "XGDA",
            &shunt,
            (
                left_track + LANDING / 2 + landing_offset + 2 * LANDING_GAP,
                delay_track - shunt_a.centre_y(),
            ),
            false,
        );
        let through_shunt_entry = SwitchBlock::shunt(
            &mut bit,
            "XGTA",
            &shunt,
            (
                left_track + 2 * LANDING + LANDING_GAP + 3_000,
                through_track - self.route_width / 2 - LANDING / 2 - shunt_a.centre_y(),
            ),
            false,
        );
        let shunt_width = width(&shunt);
        let delay_shunt_exit = SwitchBlock::shunt(
            &mut bit,
            "XGDB",
            &shunt,
            (
                right_track - LANDING / 2 - landing_offset - 2 * LANDING_GAP - shunt_width,
                delay_track - shunt_a.centre_y(),
            ),
            true,
        );
        let through_shunt_exit = SwitchBlock::shunt(
            &mut bit,
            "XGTB",
            &shunt,
            (
                right_track - 2 * LANDING - LANDING_GAP - 3_000 - shunt_width,
                through_track - self.route_width / 2 - LANDING / 2 - shunt_a.centre_y(),
            ),
            true,
        );

        // Join each delay shunt's landing to its series switch's on TopMetal2 alone, whose cuts keep apart
        for (from, to) in [
            (left_track, left_track + LANDING / 2 + 3 * LANDING_GAP),
            (right_track - LANDING / 2 - 3 * LANDING_GAP, right_track),
        ] {
            bit.add(
                Layer::TopMetal2,
                Rect::new(
                    from,
                    delay_track - LANDING / 2,
                    to,
                    delay_track + LANDING / 2,
                ),
            );
        }

        // Junction bars: the A landings of both entry switches, the B landings of both exit switches
        let half = self.route_width / 2;
        let entry_bar = delay_entry.at.0 - landing_offset + LANDING / 2;
        let a_rise = a_pin.centre_y();
        bit.add_route(
            "junction_in",
            Layer::TopMetal2,
            self.route_width,
            &[
                (entry_bar, through_entry.at.1 + a_rise),
                (entry_bar, delay_entry.at.1 + a_rise),
            ],
        );
        let exit_bar = through_exit.at.0 + series_width + landing_offset - LANDING / 2;
        bit.add_route(
            "junction_out",
            Layer::TopMetal2,
            self.route_width,
            &[
                (exit_bar, through_exit.at.1 + b_pin.centre_y()),
                (exit_bar, delay_exit.at.1 + b_pin.centre_y()),
            ],
        );
        bit.add(
            Layer::TopMetal2,
            Rect::new(
                exit_bar - half,
                delay_exit.at.1 + b_pin.centre_y() - LANDING / 2,
                exit_bar + half,
                delay_exit.at.1 + b_pin.centre_y() + LANDING / 2,
            ),
        );

        // Through arm: out of the entry switch, down into the spiral's LA, out of its LB and into the exit switch
        let la = through.pad("LA");
        let lb = through.pad("LB");
        bit.add_route(
            "through_entry",
            Layer::TopMetal2,
            self.route_width,
            &[
                (left_track + COLUMN_SHIFT, through_track),
                (la.centre_x(), through_track),
                (la.centre_x(), la.y1),
            ],
        );
        bit.add_route(
            "through_exit",
            Layer::TopMetal2,
            self.route_width,
            &[
                (lb.centre_x(), lb.y1),
                (lb.centre_x(), through_track),
                (right_track + COLUMN_SHIFT, through_track),
            ],
        );

        // Delay arm: up the left track, over the top spiral, down the right track, a node at each link's middle
        let mut fills: Vec<(String, f64)> = Vec::new();
        let side_of = |index: usize| {
            if index < side_count {
                Side::Left
            } else if index >= right_from {
                Side::Right
            } else {
                Side::Top
            }
        };
        // Entry and exit pad of each spiral in path order
        let ports_of = |index: usize| -> (&'static str, &'static str) {
            let enters_la = if alternating {
                index % 2 == 0 && index + 1 < path.len()
            } else {
                side_of(index) == Side::Left
            };
            if enters_la {
                ("LA", "LB")
            } else {
                ("LB", "LA")
            }
        };
        let entry_of = |index: usize| path[index].pad(ports_of(index).0);
        let exit_of = |index: usize| path[index].pad(ports_of(index).1);
        let first = entry_of(0);
        bit.add_route(
            "delay_entry",
            Layer::TopMetal2,
            self.route_width,
            &[
                (left_track, delay_track),
                (left_track, first.centre_y()),
                (first.x1, first.centre_y()),
            ],
        );
        let mut nodes: Vec<(Nm, Nm, Side)> = Vec::new();
        for index in 0..path.len() - 1 {
            let (out, into) = (exit_of(index), entry_of(index + 1));
            let link = if alternating {
                match index {
                    0 => vec![
                        (out.x1, out.centre_y()),
                        (left_track, out.centre_y()),
                        (left_track, into.y0),
                    ],
                    1 => vec![
                        (out.centre_x(), out.y0),
                        (out.centre_x(), top_track),
                        (into.centre_x(), top_track),
                        (into.centre_x(), into.y1),
                    ],
                    2 => vec![
                        (out.centre_x(), out.y1),
                        (out.centre_x(), top_track),
                        (into.centre_x(), top_track),
                        (into.centre_x(), into.y0),
                    ],
                    _ => vec![
                        (right_track, out.y0),
                        (right_track, into.centre_y()),
                        (into.x0, into.centre_y()),
                    ],
                }
            } else {
                match (side_of(index), side_of(index + 1)) {
                    (Side::Left, Side::Left) => vec![
                        (out.x1, out.centre_y()),
                        (left_track, out.centre_y()),
                        (left_track, into.centre_y()),
                        (into.x1, into.centre_y()),
                    ],
                    (Side::Left, Side::Top) => vec![
                        (out.x1, out.centre_y()),
                        (into.centre_x(), out.centre_y()),
                        (into.centre_x(), into.y0),
                    ],
                    (Side::Top, Side::Right) => vec![
                        (out.centre_x(), out.y0),
                        (out.centre_x(), into.centre_y()),
                        (into.x0, into.centre_y()),
                    ],
                    (Side::Right, Side::Right) => vec![
                        (out.x0, out.centre_y()),
                        (right_track, out.centre_y()),
                        (right_track, into.centre_y()),
                        (into.x0, into.centre_y()),
                    ],
                    _ => vec![
                        (out.x1, out.centre_y()),
                        (left_track, out.centre_y()),
                        (right_track, out.centre_y()),
                        (right_track, into.centre_y()),
                        (into.x0, into.centre_y()),
                    ],
                }
            };
            // The fill beside a corner spiral sits at the foot of its leg, so that the end spiral, whose inductance
            // moves the match least, takes the climb
            let length = route_length(&link);
            let split = match (alternating, index) {
                (true, 0) => length - reach,
                (true, 3) => reach,
                _ => length / 2,
            };
            let (before, node, after) = split_at(&link, split);
            bit.add_route(
                &format!("delay_link_{}a", index + 1),
                Layer::TopMetal2,
                self.route_width,
                &before,
            );
            bit.add_route(
                &format!("delay_link_{}b", index + 1),
                Layer::TopMetal2,
                self.route_width,
                &after,
            );
            let at =
                if node.0 == left_track && before.last().map(|point| point.0) == Some(left_track) {
                    Side::Left
                } else if node.0 == right_track
                    && before.last().map(|point| point.0) == Some(right_track)
                {
                    Side::Right
                } else {
                    Side::Top
                };
            nodes.push((node.0, node.1, at));
            let inner = index > 0 && index + 2 < path.len();
            fills.push((
                format!("n{}", index + 1),
                if inner {
                    arm.inner_node_ff
                } else {
                    arm.end_node_ff
                },
            ));
        }
        let last = exit_of(path.len() - 1);
        bit.add_route(
            "delay_exit",
            Layer::TopMetal2,
            self.route_width,
            &[
                (last.x0, last.centre_y()),
                (right_track, last.centre_y()),
                (right_track, delay_track),
            ],
        );

        // Fills of cap_cmim beside each node, TOP up to the route and BOT over to a column's shield
        let (left_spirals, right_spirals) = if alternating {
            (1, 4)
        } else {
            (side_count, right_from)
        };
        let left_column: Vec<Rect> = path[..left_spirals].iter().map(Placed::bounds).collect();
        let right_column: Vec<Rect> = path[right_spirals..].iter().map(Placed::bounds).collect();
        for ((_, farad), &(node_x, node_y, at)) in fills.iter().zip(&nodes) {
            let side = mim_side(farad * 1e-15);
            let mim = MimCapacitorArray {
                unit_side_nm: side,
                rows: 1,
                columns: 1,
            }
            .generate()?;
            let half = self.route_width / 2;
            let towards_left = match at {
                Side::Left => true,
                Side::Right => false,
                Side::Top => node_x < channel_centre,
            };
            // Place the plate beside its track, TopVia2 under the track, and a TopMetal1 strap between them
            let (plate, vias) = match at {
                Side::Left => (
                    Rect::new(
                        left_width + 4_000,
                        node_y - side / 2,
                        left_width + 4_000 + side,
                        node_y + side / 2,
                    ),
                    Rect::centred(node_x, node_y, 6_000, 3_000),
                ),
                Side::Right => (
                    Rect::new(
                        right_edge - 4_000 - side,
                        node_y - side / 2,
                        right_edge - 4_000,
                        node_y + side / 2,
                    ),
                    Rect::centred(node_x, node_y, 6_000, 3_000),
                ),
                Side::Top => {
                    let top = node_y - half - 3_000;
                    (
                        Rect::new(node_x - side / 2, top - side, node_x - side / 2 + side, top),
                        Rect::centred(node_x, node_y, 3_000, 6_000),
                    )
                }
            };
            let (x, y) = (plate.centre_x(), plate.centre_y());
            let strap = vias.union(&Rect::new(x, y, x, y));
            let enclosure = MIM_C.value;
            bit.place(
                &mim,
                plate.x0 - enclosure,
                plate.y0 - enclosure - crate::primitives::mim::TAB,
                |port| port.to_string(),
            );
            bit.add(Layer::TopMetal1, strap);
            bit.add_cut_array(
                Layer::TopVia2,
                vias,
                TV2_C.value,
                TV2_A.value,
                TV2_B.value,
                TV2_B.value,
            );

            // Ground BOT of a top-track fill straight down on the middle spiral's top frame
            if alternating && at == Side::Top {
                let frame = path[2].bounds();
                let x = plate.centre_x();
                bit.add(
                    Layer::Metal5,
                    Rect::new(x - 1_000, frame.y1 - 2_000, x + 1_000, plate.y0),
                );
                via_stack(
                    &mut bit,
                    Rect::new(x - 1_000, frame.y1 - 2_000, x + 1_000, frame.y1),
                    Layer::Metal1,
                    Layer::Metal5,
                );
                continue;
            }

            // Ground BOT on the nearest column spiral's inner frame, away from the frame's cut at its middle
            let column = if towards_left {
                &left_column
            } else {
                &right_column
            };
            let ground_y = frame_point(column, plate.centre_y());
            let frame_x = if towards_left {
                left_width - 2_000
            } else {
                right_edge
            };
            let tab = if towards_left {
                Rect::new(frame_x, ground_y - 1_000, plate.x0, ground_y + 1_000)
            } else {
                Rect::new(
                    plate.x1,
                    ground_y - 1_000,
                    frame_x + 2_000,
                    ground_y + 1_000,
                )
            };
            bit.add(Layer::Metal5, tab);
            if plate.centre_y() != ground_y {
                let x = if towards_left {
                    plate.x0 - enclosure
                } else {
                    plate.x1
                };
                let riser = Rect::new(
                    x,
                    ground_y.min(plate.centre_y()) - 1_000,
                    x + enclosure,
                    ground_y.max(plate.centre_y()) + 1_000,
                );
                bit.add(Layer::Metal5, riser);
            }
            via_stack(
                &mut bit,
                Rect::new(frame_x, ground_y - 1_000, frame_x + 2_000, ground_y + 1_000),
                Layer::Metal1,
                Layer::Metal5,
            );
        }

        // Tie the top row's shields to the end spirals' shields and the middle spiral's to the second's
        if alternating {
            let bounds: Vec<Rect> = path.iter().map(Placed::bounds).collect();
            let ring = 2_000;
            let (end, corner) = (bounds[0], bounds[1]);
            let x = corner.x0.max(end.x1 - 6_000 - ring);
            bit.add(
                Layer::Metal1,
                Rect::new(x, end.y1 - ring, x + ring, corner.y0 + ring),
            );
            let (end, corner) = (bounds[4], bounds[3]);
            let x = corner.x1.min(end.x0 + 6_000 + ring) - ring;
            bit.add(
                Layer::Metal1,
                Rect::new(x, end.y1 - ring, x + ring, corner.y0 + ring),
            );
            let (middle, corner) = (bounds[2], bounds[1]);
            let x = middle.x0 + 4_000;
            bit.add(
                Layer::Metal1,
                Rect::new(x, middle.y1 - ring, x + ring, corner.y0 + ring),
            );
        }

        // Tie the top spiral's shield to the left column's top spiral, once
        if !alternating && side_count + 1 == right_from {
            if let Some(left_top) = left_column.last() {
                let top = path[side_count].bounds();
                let y = (top.y0.max(left_top.y0) + top.y1.min(left_top.y1)) / 2;
                bit.add(
                    Layer::Metal1,
                    Rect::new(left_top.x1 - 2_000, y - 1_000, top.x0 + 2_000, y + 1_000),
                );
            }
        }
        bit.pins.clear();

        // Junction shunts under the junction bars, each from its junction to the nearest switch ring
        let shunt_resistor = self.junction_shunt();
        let in_y = through_entry.at.1 + a_rise;
        let out_y = through_exit.at.1 + b_pin_y(&series);
        for (bar, ring_x, ring_y, outward, route_y) in [
            (entry_bar, through_entry.at.0, through_entry.at.1, -1, in_y),
            (
                exit_bar,
                through_exit.at.0 + series_width,
                through_exit.at.1,
                1,
                out_y,
            ),
        ] {
            let stack = Rect::centred(bar + outward * 9_500, route_y - 2_500, 3_000, 3_000);
            via_stack(&mut bit, stack, Layer::Metal1, Layer::TopMetal2);

            // Put the near head's contact at the stack's centre
            let poly_length = shunt_resistor.poly_length();
            let head = CNT_D.value + CNT_A.value / 2;
            let x = if outward < 0 {
                stack.centre_x() - poly_length + head
            } else {
                stack.centre_x() - head
            };
            let resistor = shunt_resistor.draw(&mut bit, x, stack.y0 - 3_500);
            let (near, far) = if outward < 0 {
                (resistor.contacts[1], resistor.contacts[0])
            } else {
                (resistor.contacts[0], resistor.contacts[1])
            };
            bit.add(
                Layer::Metal1,
                near.grown(70).union(&Rect::new(
                    near.x0 - 70,
                    near.y0,
                    near.x1 + 70,
                    stack.y0 + 500,
                )),
            );
            let ground = far.grown(70);
            let low = ring_y - 5_000;
            bit.add(
                Layer::Metal1,
                Rect::new(ground.x0, low, ground.x1, ground.y1),
            );
            let ring_edge = if outward < 0 {
                ring_x + 2_000
            } else {
                ring_x - 2_000
            };
            bit.add(
                Layer::Metal1,
                Rect::new(
                    ground.x0.min(ring_edge),
                    low,
                    ground.x1.max(ring_edge),
                    low + 1_000,
                ),
            );
        }

        // Rings to one VSS network: columns, switches, the through spiral's shield and the bus
        let ring = 2_000;
        let first_left = path[0].bounds();
        bit.add(
            Layer::Metal1,
            Rect::new(
                delay_entry.at.0 + ring,
                delay_entry.at.1 + delay_entry.size.1 - 300,
                delay_entry.at.0 + 2 * ring,
                first_left.y0 + ring,
            ),
        );
        let first_right = path[path.len() - 1].bounds();
        bit.add(
            Layer::Metal1,
            Rect::new(
                delay_exit.at.0 + delay_exit.size.0 - 2 * ring,
                delay_exit.at.1 + delay_exit.size.1 - 300,
                delay_exit.at.0 + delay_exit.size.0 - ring,
                first_right.y0 + ring,
            ),
        );
        for pair in path[..left_spirals].windows(2) {
            let (lower, upper) = (pair[0].bounds(), pair[1].bounds());
            bit.add(
                Layer::Metal1,
                Rect::new(
                    lower.x0 + 4_000,
                    lower.y1 - ring,
                    lower.x0 + 6_000,
                    upper.y0 + ring,
                ),
            );
        }
        for pair in path[right_spirals..].windows(2) {
            let (upper, lower) = (pair[0].bounds(), pair[1].bounds());
            bit.add(
                Layer::Metal1,
                Rect::new(
                    upper.x1 - 6_000,
                    lower.y1 - ring,
                    upper.x1 - 4_000,
                    upper.y0 + ring,
                ),
            );
        }
        for (upper, lower, x) in [
            (&delay_entry, &through_entry, through_entry.at.0),
            (
                &delay_exit,
                &through_exit,
                through_exit.at.0 + through_exit.size.0 - ring,
            ),
        ] {
            bit.add(
                Layer::Metal1,
                Rect::new(
                    x,
                    lower.at.1 + lower.size.1 - 300,
                    x + ring,
                    upper.at.1 + 300,
                ),
            );
        }
        for (upper, lower) in [
            (&delay_shunt_entry, &through_shunt_entry),
            (&delay_shunt_exit, &through_shunt_exit),
        ] {
            let x = upper.at.0.max(lower.at.0) + 7_000;
            bit.add(
                Layer::Metal1,
                Rect::new(
                    x,
                    lower.at.1 + lower.size.1 - 300,
                    x + ring,
                    upper.at.1 + 300,
                ),
            );
        }
        for (shunt_block, series_block, toward) in [
            (&through_shunt_entry, &through_entry, -1),
            (&through_shunt_exit, &through_exit, 1),
        ] {
            // Touch the ring's side only, because the gate resistor's head lies just inside it
            let ring_side = if toward < 0 {
                shunt_block.at.0 + switch::RING_WIDTH + 30
            } else {
                shunt_block.at.0 + shunt_block.size.0 - switch::RING_WIDTH - 30
            };
            let bend_x = if toward < 0 {
                series_block.at.0 + series_block.size.0 - 3_000
            } else {
                series_block.at.0 + 1_000
            };
            let y = shunt_block.at.1 + 30;
            bit.add(
                Layer::Metal1,
                Rect::new(ring_side.min(bend_x), y, ring_side.max(bend_x), y + 1_000),
            );
            bit.add(
                Layer::Metal1,
                Rect::new(bend_x, y, bend_x + 1_000, series_block.at.1 + 300),
            );
        }
        let shield = through.bounds();
        bit.add(
            Layer::Metal1,
            Rect::new(
                through_shunt_entry.at.0 + ring,
                shield.y1 - ring,
                through_shunt_entry.at.0 + 2 * ring,
                through_shunt_entry.at.1 + 300,
            ),
        );
        for (block, x) in [
            (&through_entry, through_entry.at.0),
            (
                &through_exit,
                through_exit.at.0 + through_exit.size.0 - ring,
            ),
        ] {
            bit.add(
                Layer::Metal1,
                Rect::new(x, VSS_BUS.0, x + ring, block.at.1 + 300),
            );
        }

        // Gate levels: each CTRL down to its bus, ON for the delay arm's series and the through arm's shunts
        let blocks_on = [
            &delay_entry,
            &delay_exit,
            &through_shunt_entry,
            &through_shunt_exit,
        ];
        let blocks_off = [
            &through_entry,
            &through_exit,
            &delay_shunt_entry,
            &delay_shunt_exit,
        ];
        let mut reach_x = (DRIVER_AT.0, DRIVER_AT.0);
        for (blocks, bus) in [(blocks_on, ON_BUS), (blocks_off, OFF_BUS)] {
            for block in blocks {
                let (x, y) = block.control;
                let via = Rect::centred(x, y, V1_A.value, V1_A.value);
                bit.add(Layer::Via1, via);
                let line = Rect::new(
                    x - CONTROL_LINE / 2,
                    bus.0,
                    x + CONTROL_LINE / 2,
                    y + CONTROL_LINE / 2,
                );
                bit.add(Layer::Metal2, line);
                bit.add(
                    Layer::Via2,
                    Rect::centred(x, (bus.0 + bus.1) / 2, VN_A.value, VN_A.value),
                );
                reach_x.1 = reach_x.1.max(x + 1_000);
            }
        }
        let bus_left = DRIVER_AT.0;
        for bus in [ON_BUS, OFF_BUS] {
            bit.add(Layer::Metal3, Rect::new(bus_left, bus.0, reach_x.1, bus.1));
        }

        // Gate driver in the bottom band: B into A, Y on the ON bus, YB on the OFF bus
        bit.place(&driver, DRIVER_AT.0, DRIVER_AT.1, |port| port.to_string());
        let driver_pin = |port: &str| pin_of(&driver, port).translated(DRIVER_AT.0, DRIVER_AT.1);
        let a = driver_pin("A");
        let yb = driver_pin("YB");
        let y_out = driver_pin("Y");
        let vdd = driver_pin("VDD");
        let vss = driver_pin("VSS");
        bit.pins.clear();
        let pad = Rect::new(y_out.x0, y_out.y0 + 300, y_out.x0 + 400, y_out.y0 + 700);
        bit.add(Layer::Metal1, pad);
        for (from, bus) in [(yb, Some(OFF_BUS)), (pad, Some(ON_BUS)), (a, None)] {
            let x = from.centre_x();
            let y = from.centre_y();
            bit.add(Layer::Via1, Rect::centred(x, y, V1_A.value, V1_A.value));
            let bottom = bus.map(|bus| bus.0).unwrap_or(0);
            bit.add(
                Layer::Metal2,
                Rect::new(
                    x - CONTROL_LINE / 2,
                    bottom,
                    x + CONTROL_LINE / 2,
                    y + CONTROL_LINE / 2,
                ),
            );
            if let Some(bus) = bus {
                bit.add(
                    Layer::Via2,
                    Rect::centred(x, (bus.0 + bus.1) / 2, VN_A.value, VN_A.value),
                );
            }
        }
        let b_pin = Rect::new(
            a.centre_x() - CONTROL_LINE / 2,
            0,
            a.centre_x() + CONTROL_LINE / 2,
            600,
        );
        bit.add_pin("B", Layer::Metal2, b_pin);

        let vdd_x = vdd.x1 + 1_000;
        bit.add(
            Layer::Via1,
            Rect::centred(vdd.x1 - 200, vdd.centre_y(), V1_A.value, V1_A.value),
        );
        bit.add(
            Layer::Metal2,
            Rect::new(vdd.x1 - 400, vdd.y0, vdd_x + CONTROL_LINE, vdd.y1),
        );
        bit.add(
            Layer::Metal2,
            Rect::new(vdd_x, 0, vdd_x + CONTROL_LINE, vdd.y1),
        );
        bit.add_pin(
            "VDD",
            Layer::Metal2,
            Rect::new(vdd_x, 0, vdd_x + CONTROL_LINE, 600),
        );

        bit.add(
            Layer::Metal1,
            Rect::new(vss.x0, VSS_BUS.0, vss.x0 + 500, vss.y1),
        );
        let bus_right = right_edge + right_width;
        bit.add(Layer::Metal1, Rect::new(0, VSS_BUS.0, bus_right, VSS_BUS.1));
        let vss_x = vdd_x + 2_000;
        let vss_pin = Rect::new(vss_x, 0, vss_x + 2_000, VSS_BUS.1);
        bit.add(Layer::Metal2, vss_pin);
        bit.add_cut_array(
            Layer::Via1,
            Rect::new(vss_x, VSS_BUS.0, vss_x + 2_000, VSS_BUS.1),
            V1_C1.value,
            V1_A.value,
            V1_B1.value,
            V1_B1.value,
        );
        bit.add_pin(
            "VSS",
            Layer::Metal2,
            Rect::new(vss_x, 0, vss_x + 2_000, 600),
        );

        // IN and OUT on TopMetal2 at the left and right edges, at the through arm's junction landings
        let left = bit.bounds().x0;
        let right = bit.bounds().x1;
        bit.add_route(
            "in",
            Layer::TopMetal2,
            self.route_width,
            &[(left + half, in_y), (entry_bar, in_y)],
        );
        bit.add_route(
            "out",
            Layer::TopMetal2,
            self.route_width,
            &[(exit_bar, out_y), (right - half, out_y)],
        );
        bit.add_pin(
            "IN",
            Layer::TopMetal2,
            Rect::new(left, in_y - half, left + 2_000, in_y + half),
        );
        bit.add_pin(
            "OUT",
            Layer::TopMetal2,
            Rect::new(right - 2_000, out_y - half, right, out_y + half),
        );

        // Schematic
        let (on, off) = ("ON", "OFF");
        let series_name = &series.name;
        let shunt_name = &shunt.name;
        lines.push(format!("XD1 B OFF ON VDD VSS {}", driver.name));
        lines.push(format!("XSTA IN TS {off} VSS {series_name}"));
        lines.push(format!("XSTB TE OUT {off} VSS {series_name}"));
        lines.push(format!("XSDA IN DS {on} VSS {series_name}"));
        lines.push(format!("XSDB DE OUT {on} VSS {series_name}"));
        lines.push(format!("XGTA TS VSS {on} VSS {shunt_name}"));
        lines.push(format!("XGTB TE VSS {on} VSS {shunt_name}"));
        lines.push(format!("XGDA DS VSS {off} VSS {shunt_name}"));
        lines.push(format!("XGDB DE VSS {off} VSS {shunt_name}"));
        lines.push(format!("XLT TS TE VSS {}", through.name));
        let mut node_names: Vec<String> = vec!["DS".to_string()];
        node_names.extend(fills.iter().map(|(node, _)| node.to_uppercase()));
        node_names.push("DE".to_string());
        for (index, placed) in path.iter().enumerate() {
            let (entry, exit) = (&node_names[index], &node_names[index + 1]);
            let (la, lb) = if ports_of(index).0 == "LA" {
                (entry, exit)
            } else {
                (exit, entry)
            };
            lines.push(format!("XLD{} {la} {lb} VSS {}", index + 1, placed.name));
        }
        for (node, farad) in &fills {
            let side = microns(mim_side(farad * 1e-15));
            lines.push(format!(
                "XC{} {} VSS cap_cmim w={side} l={side}",
                node.to_uppercase(),
                node.to_uppercase()
            ));
        }
        lines.push(shunt_resistor.instance("XRJA", "IN", "VSS", "VSS"));
        lines.push(shunt_resistor.instance("XRJB", "OUT", "VSS", "VSS"));

        let shunt_ohm = shunt_resistor.ohm(RPPD_SHEET_OHM);
        bit.schematic = Subcircuit {
            name: arm.cell.to_string(),
            ports: ports().into_iter().map(|port| port.name).collect(),
            comments: vec![
                format!(
                    "Trombone bit of {} ps: a through arm of one {} and a delay arm of {} spirals folded into a U",
                    arm.step_ps,
                    through.name,
                    path.len()
                ),
                format!(
                    "Series switches {series_name} and arm shunt switches {shunt_name}, B high selects the delay arm"
                ),
                format!(
                    "Junction shunts rppd of {:.1} ohm at 260 ohm/sq, drawn for {} ohm at slow_hot",
                    shunt_ohm, self.junction_shunt_ohm_slow_hot
                ),
                format!(
                    "Delay-arm nodes filled with cap_cmim of {} fF beside an end and {} fF between cells",
                    arm.end_node_ff, arm.inner_node_ff
                ),
            ],
            lines,
        };
        bit.subcircuits = subcircuits;
        bit.normalise();
        Ok(bit)
    }
}

/// Distance from a spiral cell's lead-side edge to the outer end of its pads.
fn pad_inset(spiral: &Cell) -> Nm {
    let bounds = spiral.bounds();
    spiral
        .pins
        .iter()
        .filter(|pin| pin.layer == Layer::TopMetal2)
        .map(|pin| pin.rect.y0 - bounds.y0)
        .min()
        .unwrap_or(0)
}

/// Where a node lies: on the left track, on the right track, or on a link over the channel.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Side {
    Left,
    Top,
    Right,
}

/// Length of a route along its points.
fn route_length(points: &[(Nm, Nm)]) -> Nm {
    points
        .windows(2)
        .map(|pair| (pair[1].0 - pair[0].0).abs() + (pair[1].1 - pair[0].1).abs())
        .sum()
}

/// Split a route at a distance along it, giving both parts and the point between them on the 10 nm grid.
fn split_at(points: &[(Nm, Nm)], distance: Nm) -> (Vec<(Nm, Nm)>, (Nm, Nm), Vec<(Nm, Nm)>) {
    let mut left = distance;
    for (index, pair) in points.windows(2).enumerate() {
        let ((xa, ya), (xb, yb)) = (pair[0], pair[1]);
        let run = (xb - xa).abs() + (yb - ya).abs();
        if left <= run {
            let step = (left / 10) * 10;
            let node = (
                xa + (xb - xa).signum() * step,
                ya + (yb - ya).signum() * step,
            );
            let mut before = points[..=index].to_vec();
            before.push(node);
            let mut after = vec![node];
            after.extend_from_slice(&points[index + 1..]);
            before.dedup();
            after.dedup();
            return (before, node, after);
        }
        left -= run;
    }
    (
        points.to_vec(),
        *points.last().unwrap_or(&(0, 0)),
        Vec::new(),
    )
}

/// Turns of a placed spiral: its marker, the shield margin in from its bounds, less the lead-in on its lead side.
fn turns(placed: &Placed) -> Rect {
    let margin = (placed.side() - placed.spiral.outer_nm) / 2;
    let bounds = placed.bounds();
    let marker = Rect::new(
        bounds.x0 + margin,
        bounds.y0 + margin,
        bounds.x1 - margin,
        bounds.y1 - margin,
    );
    let pad = placed.pad("LA");
    if pad.x0 >= marker.x1 {
        Rect::new(marker.x0, marker.y0, marker.x1 - LEAD_IN, marker.y1)
    } else if pad.x1 <= marker.x0 {
        Rect::new(marker.x0 + LEAD_IN, marker.y0, marker.x1, marker.y1)
    } else if pad.y1 <= marker.y0 {
        Rect::new(marker.x0, marker.y0 + LEAD_IN, marker.x1, marker.y1)
    } else {
        Rect::new(marker.x0, marker.y0, marker.x1, marker.y1 - LEAD_IN)
    }
}

/// How far an upper spiral must rise for its turns to keep a clearance to a lower spiral's turns, 0 if they do.
fn clearance_lift(lower: &Placed, upper: &Placed, clearance: Nm) -> Nm {
    let (below, above) = (turns(lower), turns(upper));
    let across = (above.x0 - below.x1).max(below.x0 - above.x1).max(0);
    if across >= clearance {
        return 0;
    }
    let rise = ((clearance * clearance - across * across) as f64)
        .sqrt()
        .ceil() as Nm
        + GRID;
    (below.y1 + rise - above.y0).max(0)
}

/// A point on a column's inner frame near a height: within one spiral, 3 um from its ends and 6 um from its middle.
fn frame_point(column: &[Rect], y: Nm) -> Nm {
    let spiral = column
        .iter()
        .min_by_key(|bounds| {
            if y < bounds.y0 {
                bounds.y0 - y
            } else if y > bounds.y1 {
                y - bounds.y1
            } else {
                0
            }
        })
        .expect("a column holds a spiral");
    let mut point = y.clamp(spiral.y0 + 3_000, spiral.y1 - 3_000);
    let middle = spiral.centre_y();
    if (point - middle).abs() < 6_000 {
        point = if point < middle {
            middle - 6_000
        } else {
            middle + 6_000
        };
    }
    point
}

fn b_pin_y(switch: &Cell) -> Nm {
    pin_of(switch, "B").centre_y()
}

/// Record a switch drawn into the bit, for the extraction that stitches in its signed-off netlist.
fn record(
    bit: &mut Cell,
    name: &str,
    switch: &Cell,
    at: (Nm, Nm),
    size: (Nm, Nm),
    pins: [(&str, PinAt); 3],
) {
    let mut pins: Vec<(String, PinAt)> = pins
        .into_iter()
        .map(|(port, at)| (port.to_string(), at))
        .collect();
    pins.push(("VSS".to_string(), PinAt::Net("VSS".to_string())));
    bit.placements.push(Placement {
        name: name.to_string(),
        cell: switch.name.clone(),
        outline: Rect::new(at.0, at.1, at.0 + size.0, at.1 + size.1),
        pins,
    });
}

fn pin_of(cell: &Cell, port: &str) -> Rect {
    cell.pins
        .iter()
        .find(|pin| pin.port == port)
        .map(|pin| pin.rect)
        .unwrap_or_else(|| panic!("{} has no pin {port}", cell.name))
}

impl SwitchBlock {
    /// Place a series switch: A to a landing on its left, B to a landing on its right.
    fn series(bit: &mut Cell, name: &str, switch: &Cell, at: (Nm, Nm)) -> SwitchBlock {
        let (x, y) = at;
        bit.place(switch, x, y, |port| port.to_string());
        let size = (switch.bounds().width(), switch.bounds().height());
        let a = pin_of(switch, "A").translated(x, y);
        let b = pin_of(switch, "B").translated(x, y);
        let control = pin_of(switch, "CTRL").translated(x, y);
        let left = Rect::new(
            x - LANDING_GAP - LANDING,
            a.centre_y() - LANDING / 2,
            x - LANDING_GAP,
            a.centre_y() + LANDING / 2,
        );
        bit.add(Layer::Metal3, Rect::new(left.x0, a.y0, a.x1, a.y1));
        via_stack(bit, left, Layer::Metal3, Layer::TopMetal2);
        let right_x = x + size.0 + LANDING_GAP;
        let right = Rect::new(
            right_x,
            b.centre_y() - LANDING / 2,
            right_x + LANDING,
            b.centre_y() + LANDING / 2,
        );
        bit.add(Layer::Metal3, Rect::new(b.x0, b.y0, right.x1, b.y1));
        via_stack(bit, right, Layer::Metal3, Layer::TopMetal2);
        bit.pins.clear();
        record(
            bit,
            name,
            switch,
            at,
            size,
            [
                (
                    "A",
                    PinAt::Point(Layer::Metal3, x - LANDING_GAP / 2, a.centre_y()),
                ),
                (
                    "B",
                    PinAt::Point(Layer::Metal3, x + size.0 + LANDING_GAP / 2, b.centre_y()),
                ),
                (
                    "CTRL",
                    PinAt::Point(Layer::Metal2, control.centre_x(), y - 500),
                ),
            ],
        );
        SwitchBlock {
            at,
            size,
            control: (control.centre_x(), control.centre_y()),
        }
    }

    /// Place an arm shunt switch: A to a landing on its left or right, B to the cell's own VSS ring.
    fn shunt(
        bit: &mut Cell,
        name: &str,
        switch: &Cell,
        at: (Nm, Nm),
        landing_right: bool,
    ) -> SwitchBlock {
        let (x, y) = at;
        bit.place(switch, x, y, |port| port.to_string());
        let size = (switch.bounds().width(), switch.bounds().height());
        let a = pin_of(switch, "A").translated(x, y);
        let b = pin_of(switch, "B").translated(x, y);
        let control = pin_of(switch, "CTRL").translated(x, y);
        let landing = if landing_right {
            let left = x + size.0 + LANDING_GAP;
            Rect::new(
                left,
                a.centre_y() - LANDING / 2,
                left + LANDING,
                a.centre_y() + LANDING / 2,
            )
        } else {
            Rect::new(
                x - LANDING_GAP - LANDING,
                a.centre_y() - LANDING / 2,
                x - LANDING_GAP,
                a.centre_y() + LANDING / 2,
            )
        };
        bit.add(
            Layer::Metal3,
            Rect::new(landing.x0.min(a.x0), a.y0, landing.x1.max(a.x1), a.y1),
        );
        via_stack(bit, landing, Layer::Metal3, Layer::TopMetal2);

        // Tie B to the ring under it: the bus's Metal2 out over the ring's Metal1, with a column of Via1
        let ring = Rect::new(x + 30, b.y0, x + switch::RING_WIDTH + 30, b.y1);
        bit.add(Layer::Metal2, Rect::new(ring.x0, b.y0, b.x1, b.y1));
        let via_x = ring.centre_x() - V1_A.value / 2;
        for via_y in crate::geometry::cut_row(
            b.y0 + V1_C1.value,
            b.y1 - V1_C1.value,
            V1_A.value,
            V1_B.value,
        ) {
            bit.add(
                Layer::Via1,
                Rect::new(via_x, via_y, via_x + V1_A.value, via_y + V1_A.value),
            );
        }
        bit.pins.clear();
        let a_x = if landing_right {
            x + size.0 + LANDING_GAP / 2
        } else {
            x - LANDING_GAP / 2
        };
        record(
            bit,
            name,
            switch,
            at,
            size,
            [
                ("A", PinAt::Point(Layer::Metal3, a_x, a.centre_y())),
                ("B", PinAt::Net("VSS".to_string())),
                (
                    "CTRL",
                    PinAt::Point(Layer::Metal2, control.centre_x(), y - 500),
                ),
            ],
        );
        SwitchBlock {
            at,
            size,
            control: (control.centre_x(), control.centre_y()),
        }
    }
}

use crate::primitives::switch;

#[cfg(test)]
mod tests {
    use super::*;
    use crate::primitives::assert_refused;

    fn bits() -> Vec<Cell> {
        Line::default().bits().expect("the chosen line draws")
    }

    fn count(cell: &Cell, model: &str) -> usize {
        cell.schematic
            .lines
            .iter()
            .filter(|line| {
                line.split_whitespace().last() == Some(model)
                    || line.contains(&format!(" {model} "))
            })
            .count()
    }

    #[test]
    fn both_bits_hold_their_switches_spirals_and_fills() {
        for (cell, spirals) in bits().iter().zip([4, 6]) {
            println!(
                "{}: {} schematic lines",
                cell.name,
                cell.schematic.lines.len()
            );
            assert_eq!(cell.schematic.ports, vec!["IN", "OUT", "B", "VDD", "VSS"]);
            assert_eq!(count(cell, "switch_w100"), 4);
            assert_eq!(count(cell, "switch_w25"), 4);
            assert_eq!(count(cell, "gate_driver"), 1);
            assert_eq!(count(cell, "rppd"), 2);
            assert_eq!(
                cell.schematic
                    .lines
                    .iter()
                    .filter(|line| line.starts_with("XL"))
                    .count(),
                spirals
            );
            assert_eq!(count(cell, "cap_cmim"), spirals - 2);
            assert!(cell.drawn_on(Layer::PolyRes).len() >= 2);
        }
    }

    #[test]
    fn pins_sit_on_their_edges() {
        for cell in bits() {
            let bounds = cell.bounds();
            for pin in &cell.pins {
                println!(
                    "{}: {} on {:?} at {:?}",
                    cell.name, pin.port, pin.layer, pin.rect
                );
                match pin.port.as_str() {
                    "IN" => assert_eq!((pin.layer, pin.rect.x0), (Layer::TopMetal2, bounds.x0)),
                    "OUT" => assert_eq!((pin.layer, pin.rect.x1), (Layer::TopMetal2, bounds.x1)),
                    _ => assert_eq!((pin.layer, pin.rect.y0), (Layer::Metal2, bounds.y0)),
                }
            }
            assert_eq!(cell.pins.len(), 5);
        }
    }

    #[test]
    fn routes_are_recorded_on_the_grid() {
        for cell in bits() {
            assert!(cell.routes.len() >= 10, "{} routes", cell.routes.len());
            for route in &cell.routes {
                for &(x, y) in &route.points {
                    assert_eq!((x % GRID, y % GRID), (0, 0), "{} at ({x}, {y})", route.name);
                }
                for pair in route.points.windows(2) {
                    assert!(
                        pair[0].0 == pair[1].0 || pair[0].1 == pair[1].1,
                        "{} bends off a right angle",
                        route.name
                    );
                }
            }
        }
    }

    #[test]
    fn fill_sides_give_their_capacitance() {
        for farad in [64.4e-15, 73.3e-15] {
            let side = mim_side(farad) as f64 * 1e-9;
            let drawn = MIM_AREA_F_M2 * side * side + MIM_PERIMETER_F_M * 4.0 * side;
            println!(
                "{:.1} fF: {:.0} nm, {:.2} fF drawn",
                farad * 1e15,
                side * 1e9,
                drawn * 1e15
            );
            assert!((drawn - farad).abs() / farad < 0.005);
        }
    }

    #[test]
    fn out_of_range_parameters_are_refused() {
        let line = Line::default();
        let mut arm = line.arms[0].clone();
        arm.cells = 1;
        assert_refused(&arm, line.bit(&arm), "cells");
        let mut arm = line.arms[0].clone();
        arm.cells = 3;
        assert_refused(&arm, line.bit(&arm), "cells");
        for (change, parameter) in [
            (
                Line {
                    series_switch_um: 20,
                    ..Line::default()
                },
                "series_switch_um",
            ),
            (
                Line {
                    route_leg: 15_000,
                    ..Line::default()
                },
                "route_leg",
            ),
            (
                Line {
                    spiral_clearance: 20_000,
                    ..Line::default()
                },
                "spiral_clearance",
            ),
        ] {
            assert_refused(&change, change.bit(&change.arms[0]), parameter);
        }
    }
}
