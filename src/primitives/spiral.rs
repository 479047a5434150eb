//! Square spiral inductor

use crate::cell::{Cell, Direction, Port, PortUse, Subcircuit};
use crate::geometry::Rect;
use crate::partial::{Bar, Conductor, path_inductance};
use crate::primitives::shield::Shield;
use crate::primitives::{ParameterError, halvable, within};
use crate::spice::microns;
use crate::tech::*;

const CELL: &str = "spiral";

/// Length of each lead inside the IND marker, below the outer turn.
pub const LEAD_IN: Nm = 4_000;

/// Length of the TopMetal2 pads below the marker, which carry the LA and LB pins.
pub const PAD_LENGTH: Nm = 6_000;

/// Reach of each IND pin to either side of the marker's edge.
pub const PIN_DEPTH: Nm = 1_000;

/// Shield beyond the spiral on every side, enough to hold the leads and pads.
pub const SHIELD_MARGIN: Nm = 12_000;

/// Vacuum permeability and permittivity.
const MU0: f64 = 4e-7 * std::f64::consts::PI;
const EPSILON0: f64 = 8.854_187_8e-12;

/// Modified Wheeler constants of a square spiral (Mohan and others, 1999).
const WHEELER_K1: f64 = 2.34;
const WHEELER_K2: f64 = 2.75;

/// The two frequencies at which the skin-effect branch matches the skin resistance.
const SKIN_FIT_HZ: [f64; 2] = [6e9, 12e9];

/// Parameters of the spiral.
#[derive(Debug, Clone, PartialEq, Eq, Hash)]
pub struct Spiral {
    /// Trace width, nm.
    pub width_nm: Nm,
    /// Space between turns, nm.
    pub spacing_nm: Nm,
    /// Outer side, edge to edge, nm.
    pub outer_nm: Nm,
    /// Number of turns, each its own TopMetal2 piece.
    pub turns: i64,
}

/// The default is 68 um across, not the plan's 65 um: with the model's inductance held to the drawn
/// spiral, the 65 um spiral's Q at 6 GHz falls to 5.3 at slow_hot, under its 5.5 row.
impl Default for Spiral {
    fn default() -> Spiral {
        Spiral {
            width_nm: 8_000,
            spacing_nm: 2_000,
            outer_nm: 68_000,
            turns: 2,
        }
    }
}

/// One spiral size of the line: its role, its model inductance at 6 GHz, its turns and its trace.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct LineSpiral {
    pub role: &'static str,
    pub target_ph: f64,
    pub turns: i64,
    pub width_nm: Nm,
}

/// The line's spiral sizes, as study/line.toml [chosen] records them from the topology study.
pub const LINE_SPIRALS: [LineSpiral; 9] = [
    LineSpiral {
        role: "lead_half",
        target_ph: 216.1,
        turns: 2,
        width_nm: 7_000,
    },
    LineSpiral {
        role: "junction",
        target_ph: 451.6,
        turns: 2,
        width_nm: 8_000,
    },
    LineSpiral {
        role: "delay_end_11",
        target_ph: 348.3,
        turns: 2,
        width_nm: 12_000,
    },
    LineSpiral {
        role: "delay_cell_11",
        target_ph: 244.1,
        turns: 2,
        width_nm: 8_000,
    },
    LineSpiral {
        role: "delay_end_22",
        target_ph: 350.3,
        turns: 2,
        width_nm: 12_000,
    },
    LineSpiral {
        role: "delay_cell_22",
        target_ph: 248.4,
        turns: 2,
        width_nm: 9_000,
    },
    LineSpiral {
        role: "fine_first",
        target_ph: 310.2,
        turns: 2,
        width_nm: 8_000,
    },
    LineSpiral {
        role: "fine_cell",
        target_ph: 168.6,
        turns: 2,
        width_nm: 6_000,
    },
    LineSpiral {
        role: "fine_last",
        target_ph: 67.8,
        turns: 1,
        width_nm: 8_000,
    },
];

/// Each of the line's spirals sized for its model inductance at 6 GHz, with its cell name spiral_ROLE.
pub fn line_sizes() -> Result<Vec<(String, Spiral)>, ParameterError> {
    LINE_SPIRALS
        .iter()
        .map(|size| {
            let base = Spiral {
                turns: size.turns,
                width_nm: size.width_nm,
                ..Spiral::default()
            };
            let spiral = sized_for(size.target_ph * 1e-12, 6e9, &base)?;
            Ok((format!("spiral_{}", size.role), spiral))
        })
        .collect()
}

/// Step of the outer side when a spiral is sized, nm.
pub const SIZING_STEP: Nm = 100;

/// The spiral of the given trace, spacing and turns whose model inductance at a frequency comes nearest
/// the target, by its outer side in steps of SIZING_STEP.
pub fn sized_for(target_henry: f64, frequency: f64, base: &Spiral) -> Result<Spiral, ParameterError> {
    let with_outer = |outer_nm| Spiral {
        outer_nm,
        ..base.clone()
    };
    let henry = |outer_nm| with_outer(outer_nm).model_henry(frequency);

    // Find the smallest drawable side, then bisect up to the largest
    let (mut low, mut high) = (20_000, 300_000);
    while with_outer(low).check().is_err() && low < high {
        low += SIZING_STEP;
    }
    let (smallest, largest) = (henry(low)?, henry(high)?);
    if !(smallest..=largest).contains(&target_henry) {
        return Err(ParameterError {
            cell: CELL,
            parameter: "outer_nm",
            value: if target_henry < smallest { low } else { high },
            reason: format!(
                "{:.1} pH at {:.0} GHz lies outside the {:.1} to {:.1} pH that {} turns of this trace reach",
                target_henry * 1e12,
                frequency / 1e9,
                smallest * 1e12,
                largest * 1e12,
                base.turns
            ),
        });
    }
    while high - low > SIZING_STEP {
        let middle = low + (high - low) / 2 / SIZING_STEP * SIZING_STEP;
        if henry(middle)? < target_henry {
            low = middle;
        } else {
            high = middle;
        }
    }

    // Take the nearer of the two sides around the target
    let below = target_henry - henry(low)?;
    let above = henry(high)? - target_henry;
    Ok(with_outer(if below <= above { low } else { high }))
}

/// Positions worked out from the parameters, shared by the schematic and the layout.
struct Plan {
    /// Inset of each turn's outer edge from the spiral's outer edge.
    edges: Vec<Nm>,
    /// Right edge of each vertical piece on the bottom side, from the LA lead (first) through the jogs to the LB lead (last).
    jogs: Vec<Nm>,
}

impl Spiral {
    fn pitch(&self) -> Nm {
        self.width_nm + self.spacing_nm
    }

    /// Inner diameter, edge to edge, as the kit's inductor2 counts it.
    pub fn inner_nm(&self) -> Nm {
        self.outer_nm - 2 * self.turns * self.width_nm - 2 * (self.turns - 1) * self.spacing_nm
    }

    fn check(&self) -> Result<Plan, ParameterError> {
        within(CELL, "turns", self.turns, 1, 4)?;
        within(CELL, "width_nm", self.width_nm, TM2_A.value, 20_000)?;
        within(CELL, "spacing_nm", self.spacing_nm, TM2_B.value, 20_000)?;
        within(CELL, "outer_nm", self.outer_nm, 20_000, 300_000)?;
        for (parameter, value) in [
            ("width_nm", self.width_nm),
            ("spacing_nm", self.spacing_nm),
            ("outer_nm", self.outer_nm),
        ] {
            halvable(CELL, parameter, value)?;
        }

        // Centre the leads and jogs on the bottom side, one pitch apart
        let (width, pitch, turns) = (self.width_nm, self.pitch(), self.turns);
        let edges: Vec<Nm> = (0..turns).map(|turn| turn * pitch).collect();
        let first = (self.outer_nm + width + turns * pitch) / 2;
        let jogs: Vec<Nm> = (0..=turns).map(|index| first - index * pitch).collect();

        // Keep room on the innermost bottom side for its corner and its lead
        let inner_edge = edges[edges.len() - 1];
        let last = jogs[jogs.len() - 1];
        let needed = 3 * width + (3 * turns - 2) * pitch;
        if last - width < inner_edge + width {
            return Err(ParameterError {
                cell: CELL,
                parameter: "outer_nm",
                value: self.outer_nm,
                reason: format!(
                    "the innermost turn's bottom side cannot hold its corner and its lead; {turns} turns of this trace need at least {needed} nm"
                ),
            });
        }
        Ok(Plan { edges, jogs })
    }

    /// Ports in schematic order.
    pub fn ports() -> Vec<Port> {
        vec![
            Port::new("LA", Direction::InOut, PortUse::Analog),
            Port::new("LB", Direction::InOut, PortUse::Analog),
            Port::new("VSS", Direction::InOut, PortUse::Ground),
        ]
    }

    /// Shield drawn under the spiral, with the shield primitive's strips and gaps.
    pub fn shield(&self) -> Shield {
        Shield {
            side_nm: self.outer_nm + 2 * SHIELD_MARGIN,
            ..Shield::default()
        }
    }

    /// Centre lines of the drawn path from the LA pad's edge through the turns and jogs to the LB pad's edge.
    pub fn bars(&self) -> Result<Vec<Bar>, ParameterError> {
        let plan = self.check()?;
        let width = self.width_nm;
        let half = width / 2;
        let top_metal2 = Conductor {
            thickness_m: TOP_METAL2_THICKNESS_M,
            centre_m: TOP_METAL2_BOTTOM_M + TOP_METAL2_THICKNESS_M / 2.0,
        };
        let top_metal1 = Conductor {
            thickness_m: TOP_METAL1_THICKNESS_M,
            centre_m: TOP_METAL1_BOTTOM_M + TOP_METAL1_THICKNESS_M / 2.0,
        };
        let bar = |start, end, conductor| Bar {
            start,
            end,
            width_nm: width,
            conductor,
        };

        // LA lead up into the outer turn
        let mut bars = Vec::new();
        let first = plan.jogs[0] - half;
        bars.push(bar((first, -LEAD_IN), (first, plan.edges[0] + half), top_metal2));

        // Turns from start to end, each followed by its jog to the next turn
        for (turn, &edge) in plan.edges.iter().enumerate() {
            let (near, far) = (edge + half, self.outer_nm - edge - half);
            let (start, end) = (plan.jogs[turn] - half, plan.jogs[turn + 1] - half);
            for (from, to) in [
                ((start, near), (far, near)),
                ((far, near), (far, far)),
                ((far, far), (near, far)),
                ((near, far), (near, near)),
                ((near, near), (end, near)),
            ] {
                bars.push(bar(from, to, top_metal2));
            }
            if let Some(&next) = plan.edges.get(turn + 1) {
                bars.push(bar((end, near), (end, next + half), top_metal1));
            }
        }

        // LB lead down under the turns
        let last = plan.jogs[plan.jogs.len() - 1] - half;
        let inner = plan.edges[plan.edges.len() - 1] + half;
        bars.push(bar((last, inner), (last, -LEAD_IN), top_metal1));
        Ok(bars)
    }

    /// The model's inductance: Greenhouse's sum over the drawn bars, henry.
    pub fn partial_henry(&self) -> Result<f64, ParameterError> {
        Ok(path_inductance(&self.bars()?))
    }

    /// The model's series inductance at a frequency and 27 C, henry, as the spiral bench reads it from -1/Y21.
    ///
    /// The skin-effect branch takes its inductance out as the frequency rises, and the capacitance across
    /// the inner lead's crossings stands beside the series branch.
    pub fn model_henry(&self, frequency: f64) -> Result<f64, ParameterError> {
        let inductance = self.partial_henry()?;
        let (skin_ohm, skin_time) = skin_branch();
        let skin = self.turns_ohm() * skin_ohm;
        let skin_inductance = skin * skin_time;
        let omega = 2.0 * std::f64::consts::PI * frequency;

        // Series branch as (real, imaginary)
        let (branch_re, branch_im) = parallel((skin, 0.0), (0.0, omega * skin_inductance));
        let series = (
            self.dc_ohm() + branch_re,
            omega * (inductance - skin_inductance) + branch_im,
        );

        // Admittance with the crossings beside it
        let magnitude = series.0 * series.0 + series.1 * series.1;
        let across = self.capacitance_farad().1;
        let admittance = (series.0 / magnitude, -series.1 / magnitude + omega * across);
        let size = admittance.0 * admittance.0 + admittance.1 * admittance.1;
        Ok(-admittance.1 / size / omega)
    }

    /// Closed-form inductance by the modified Wheeler expression, henry, printed beside the model's for comparison.
    pub fn wheeler_henry(&self) -> f64 {
        let outer = self.outer_nm as f64 * 1e-9;
        let inner = self.inner_nm() as f64 * 1e-9;
        let turns = self.turns as f64;
        let average = (outer + inner) / 2.0;
        let fill = (outer - inner) / (outer + inner);
        WHEELER_K1 * MU0 * turns * turns * average / (1.0 + WHEELER_K2 * fill)
    }

    /// Centre-line length of the turns, metre.
    pub fn length_m(&self) -> f64 {
        let turns = self.turns as f64;
        let side = (self.outer_nm - self.width_nm) as f64 * 1e-9;
        4.0 * turns * side - 4.0 * turns * (turns - 1.0) * self.pitch() as f64 * 1e-9
    }

    /// DC resistance of the turns at 27 C, ohm.
    pub fn turns_ohm(&self) -> f64 {
        TOP_METAL2_SHEET_OHM * self.length_m() / (self.width_nm as f64 * 1e-9)
    }

    /// TopVia2 cuts in each square where TopMetal1 meets TopMetal2, and under the LB pad.
    pub fn cuts_per_via(&self) -> (i64, i64) {
        let row = via_row(self.width_nm);
        (row * row, row * via_row(PAD_LENGTH))
    }

    /// DC resistance at 27 C from pad centre to pad centre, ohm: the turns, the LA lead, the TopMetal1
    /// jogs and LB lead, and the TopVia2 cuts at both ends of each jog, at the inner end and under the LB pad.
    pub fn dc_ohm(&self) -> f64 {
        let width = self.width_nm as f64;
        let lead = self.width_nm / 2 + LEAD_IN + PAD_LENGTH / 2;
        let top_metal1 = 2 * (self.turns - 1) * self.pitch() + lead;
        self.turns_ohm()
            + TOP_METAL2_SHEET_OHM * lead as f64 / width
            + TOP_METAL1_SHEET_OHM * top_metal1 as f64 / width
            + (2 * self.turns - 1) as f64 * TOP_VIA2_OHM / self.cuts_per_via().0 as f64
            + TOP_VIA2_OHM / self.cuts_per_via().1 as f64
    }

    /// Capacitance from the turns to the shield, farad, and that of the inner lead's crossings from LA to LB.
    pub fn capacitance_farad(&self) -> (f64, f64) {
        let epsilon = EPSILON0 * OXIDE_PERMITTIVITY;
        let width = self.width_nm as f64 * 1e-9;
        let area = width * self.length_m() * epsilon / METAL1_TO_TOP_METAL2_M;
        let edges = 4.0 * (self.outer_nm + self.inner_nm()) as f64 * 1e-9;
        let fringe = edges * fringe_per_edge();
        let crossings =
            (self.turns - 1) as f64 * width * width * epsilon / TOP_METAL1_TO_TOP_METAL2_M;
        (area + fringe, crossings)
    }

    /// The schematic's inductor2 instance line, with the drawn sizes and the model's inductance.
    pub fn instance(&self, name: &str, nodes: &str) -> Result<String, ParameterError> {
        Ok(format!(
            "{name} {nodes} inductor2 w={} s={} d={} nr_r={} ldc={:.2}p",
            microns(self.width_nm),
            microns(self.spacing_nm),
            microns(self.inner_nm()),
            self.turns,
            self.partial_henry()? * 1e12
        ))
    }

    /// The spiral's drawn sizes and model figures as "name = value" lines.
    pub fn figures(&self) -> Result<String, ParameterError> {
        let (shunt, across) = self.capacitance_farad();
        let lines = [
            format!("outer_um = {}", self.outer_nm as f64 / 1000.0),
            format!("inner_um = {}", self.inner_nm() as f64 / 1000.0),
            format!("width_um = {}", self.width_nm as f64 / 1000.0),
            format!("spacing_um = {}", self.spacing_nm as f64 / 1000.0),
            format!("turns = {}", self.turns),
            format!("partial_ph = {:.3}", self.partial_henry()? * 1e12),
            format!("model_1g_ph = {:.3}", self.model_henry(1e9)? * 1e12),
            format!("model_6g_ph = {:.3}", self.model_henry(6e9)? * 1e12),
            format!("wheeler_ph = {:.3}", self.wheeler_henry() * 1e12),
            format!("dc_ohm = {:.4}", self.dc_ohm()),
            format!("end_ff = {:.3}", shunt / 2.0 * 1e15),
            format!("across_ff = {:.3}", across * 1e15),
            format!("instance = {}", self.instance("XL1", "LA LB VSS")?),
        ];
        Ok(lines.join("\n") + "\n")
    }

    /// Build the spiral under another cell name, for the line's sizes.
    pub fn generate_as(&self, name: &str) -> Result<Cell, ParameterError> {
        let mut cell = self.generate()?;
        cell.name = name.to_string();
        cell.schematic.name = name.to_string();
        Ok(cell)
    }

    /// Build the spiral with its shield and all its views.
    pub fn generate(&self) -> Result<Cell, ParameterError> {
        let plan = self.check()?;
        let shield = self.shield();
        let mut cell = Cell::new(CELL, Spiral::ports(), self.schematic(&shield)?);
        cell.subcircuits.push(shield.schematic());
        self.draw(&plan, &mut cell);
        shield.draw(&mut cell, -SHIELD_MARGIN, -SHIELD_MARGIN);
        cell.normalise();
        Ok(cell)
    }

    fn schematic(&self, shield: &Shield) -> Result<Subcircuit, ParameterError> {
        let (capacitance, crossings) = self.capacitance_farad();
        Ok(Subcircuit {
            name: CELL.to_string(),
            ports: Spiral::ports().into_iter().map(|port| port.name).collect(),
            comments: vec![
                format!(
                    "Square spiral inductor on TopMetal2, {} turns of {} um trace at {} um spacing, {} um outer and {} um inner side",
                    self.turns,
                    self.width_nm as f64 / 1000.0,
                    self.spacing_nm as f64 / 1000.0,
                    self.outer_nm as f64 / 1000.0,
                    self.inner_nm() as f64 / 1000.0
                ),
                format!(
                    "Model inductor2 (build/models/inductor2.spice): {:.1} pH at DC, {:.1} pH at 6 GHz, {:.3} ohm at DC and 27 C, {:.1} fF to the shield and {:.2} fF across",
                    self.partial_henry()? * 1e12,
                    self.model_henry(6e9)? * 1e12,
                    self.dc_ohm(),
                    capacitance * 1e15,
                    crossings * 1e15
                ),
                format!(
                    "The inductance is Greenhouse's sum over the drawn bars; the modified Wheeler expression gives {:.1} pH",
                    self.wheeler_henry() * 1e12
                ),
                "Each turn is its own TopMetal2 piece; TopMetal1 jogs join them and carry the inner lead out under the turns".to_string(),
                format!(
                    "Grounded shield of Metal1 strips underneath, in a {} um square",
                    shield.side_nm as f64 / 1000.0
                ),
            ],
            lines: vec![
                self.instance("XL1", "LA LB VSS")?,
                "XSHIELD VSS shield".to_string(),
            ],
        })
    }

    fn draw(&self, plan: &Plan, cell: &mut Cell) {
        let width = self.width_nm;
        let outer = self.outer_nm;
        let turns = self.turns as usize;
        let jogs = &plan.jogs;
        let square =
            |right: Nm, bottom: Nm| Rect::new(right - width, bottom, right, bottom + width);

        // Turns, each a TopMetal2 ring open on the bottom side, from its start up to its end
        for (turn, &edge) in plan.edges.iter().enumerate() {
            let far = outer - edge;
            for piece in [
                Rect::new(jogs[turn] - width, edge, far, edge + width),
                Rect::new(far - width, edge, far, far),
                Rect::new(edge, far - width, far, far),
                Rect::new(edge, edge, edge + width, far),
                Rect::new(edge, edge, jogs[turn + 1], edge + width),
            ] {
                cell.add(Layer::TopMetal2, piece);
            }
        }

        // Jogs on TopMetal1 from each turn's end up to the next turn's start
        for turn in 0..turns - 1 {
            let (low, high) = (plan.edges[turn], plan.edges[turn + 1]);
            let right = jogs[turn + 1];
            cell.add(
                Layer::TopMetal1,
                Rect::new(right - width, low, right, high + width),
            );
            self.add_vias(cell, square(right, low));
            self.add_vias(cell, square(right, high));
        }

        // LA lead on TopMetal2, out of the outer turn's start
        let bottom = -LEAD_IN - PAD_LENGTH;
        let la = jogs[0];
        cell.add(
            Layer::TopMetal2,
            Rect::new(la - width, -LEAD_IN, la, plan.edges[0] + width),
        );
        cell.add_pin(
            "LA",
            Layer::TopMetal2,
            Rect::new(la - width, bottom, la, -LEAD_IN),
        );

        // LB lead on TopMetal1, from the inner turn's end down under the other turns to its pad
        let lb = jogs[turns];
        let inner_edge = plan.edges[turns - 1];
        cell.add(
            Layer::TopMetal1,
            Rect::new(lb - width, bottom, lb, inner_edge + width),
        );
        self.add_vias(cell, square(lb, inner_edge));
        let lb_pad = Rect::new(lb - width, bottom, lb, -LEAD_IN);
        cell.add_pin("LB", Layer::TopMetal2, lb_pad);
        self.add_vias(cell, lb_pad);

        // Device marker, pins and texts for the kit's LVS deck
        cell.add(Layer::Ind, Rect::new(0, -LEAD_IN, outer, outer));
        for (port, right) in [("LA", la), ("LB", lb)] {
            let pin = Rect::new(
                right - width,
                -LEAD_IN - PIN_DEPTH,
                right,
                -LEAD_IN + PIN_DEPTH,
            );
            cell.add_marked(Layer::Ind, purpose::PIN, pin);
            cell.add_text(
                Layer::Ind,
                purpose::TEXT,
                pin.centre_x(),
                pin.centre_y(),
                port,
            );
        }
        cell.add_text(
            Layer::Text,
            purpose::DRAWING,
            outer / 2,
            outer / 2,
            "inductor2",
        );
    }

    /// Fill a square where TopMetal1 meets TopMetal2 with TopVia2 cuts.
    fn add_vias(&self, cell: &mut Cell, area: Rect) {
        cell.add_cut_array(
            Layer::TopVia2,
            area,
            TV2_C.value.max(TV2_D.value),
            TV2_A.value,
            TV2_B.value,
            TV2_B.value,
        );
    }
}

/// Two impedances in parallel, each as (real, imaginary).
fn parallel(first: (f64, f64), second: (f64, f64)) -> (f64, f64) {
    let product = (
        first.0 * second.0 - first.1 * second.1,
        first.0 * second.1 + first.1 * second.0,
    );
    let sum = (first.0 + second.0, first.1 + second.1);
    let magnitude = sum.0 * sum.0 + sum.1 * sum.1;
    (
        (product.0 * sum.0 + product.1 * sum.1) / magnitude,
        (product.1 * sum.0 - product.0 * sum.1) / magnitude,
    )
}

/// TopVia2 cuts in a row across a side of the given length.
fn via_row(length: Nm) -> i64 {
    let enclosure = TV2_C.value.max(TV2_D.value);
    (length - 2 * enclosure - TV2_A.value) / (TV2_A.value + TV2_B.value) + 1
}

/// Fringe capacitance of one edge of a TopMetal2 trace over Metal1, farad per metre.
///
/// It is the edge term of Sakurai and Tamaru's line over a plane, 1.40 (t/h)^0.222 of the permittivity per edge.
pub fn fringe_per_edge() -> f64 {
    let ratio = TOP_METAL2_THICKNESS_M / METAL1_TO_TOP_METAL2_M;
    1.40 * ratio.powf(0.222) * EPSILON0 * OXIDE_PERMITTIVITY
}

/// Resistance of a TopMetal2 trace at a frequency over its DC resistance.
///
/// The current is taken to flow in a skin layer at the top and bottom faces, which gives an
/// effective thickness of 2 delta (1 - exp(-t / 2 delta)).
pub fn skin_factor(frequency: f64) -> f64 {
    let thickness = TOP_METAL2_THICKNESS_M;
    let resistivity = TOP_METAL2_SHEET_OHM * thickness;
    let depth = (resistivity / (std::f64::consts::PI * frequency * MU0)).sqrt();
    thickness / (2.0 * depth * (1.0 - (-thickness / (2.0 * depth)).exp()))
}

/// The skin branch, a resistor in parallel with an inductor, as (its resistance, its time constant) per ohm of DC resistance.
///
/// Its added resistance R x^2 / (1 + x^2), x = w L / R, equals the skin resistance at both fit frequencies.
pub fn skin_branch() -> (f64, f64) {
    let [low, high] = SKIN_FIT_HZ;
    let added_low = skin_factor(low) - 1.0;
    let added_high = skin_factor(high) - 1.0;
    let ratio_squared = (high / low).powi(2);
    let ratio = added_high / added_low;
    let u = (ratio_squared - ratio) / (ratio_squared * (ratio - 1.0));
    let resistance = added_low * (1.0 + u) / u;
    let time = u.sqrt() / (2.0 * std::f64::consts::PI * low);
    (resistance, time)
}

/// The inductor2 model as a SPICE file, for the kit's inductor2 device, which has no model of its own.
pub fn model_text() -> String {
    let (skin_ohm, skin_time) = skin_branch();
    let epsilon = EPSILON0 * OXIDE_PERMITTIVITY;
    let resistor = format!("tc1={METAL_TC1} tc2={METAL_TC2}");
    let lead = (LEAD_IN + PAD_LENGTH / 2) as f64 * 1e-9;
    let lead_um = lead * 1e6;
    let lines = [
        "* inductor2: generated by the suwline command (make) from src/primitives/spiral.rs, edit it and rebuild instead".to_string(),
        "*".to_string(),
        "* Lumped pi model of a square spiral on TopMetal2 over a grounded Metal1 shield, for the kit's inductor2".to_string(),
        "* device. w, s and d are the trace width, the spacing and the inner diameter, nr_r the turns.".to_string(),
        "* L: the instance's ldc, Greenhouse's sum over the drawn bars from pad edge to pad edge (Grover's self".to_string(),
        "*    inductance of every bar and the signed mutual inductance of every parallel pair), which the generator".to_string(),
        "*    computes from its own geometry and writes on every instance. An instance without ldc stops the run,".to_string(),
        "*    because the model has no inductance of its own.".to_string(),
        format!(
            "* R: centre-line length of the turns times {TOP_METAL2_SHEET_OHM} ohm per square at 27 C over the width. Skin"
        ),
        format!(
            "*    effect raises it {:.2} times at 6 GHz and {:.2} times at 12 GHz, which Rskin and Lskin match at both",
            skin_factor(6e9),
            skin_factor(12e9)
        ),
        format!(
            "*    frequencies. The leads to the pad centres, {} um beyond the outer turn's edge, the TopMetal1 jogs and",
            lead_um
        ),
        format!(
            "*    lead at {TOP_METAL1_SHEET_OHM} ohm per square and {TOP_VIA2_OHM} ohm per TopVia2 cut add to it. Every resistor"
        ),
        format!("*    carries the kit's aluminium coefficients, {resistor}."),
        format!(
            "* C: the turns' area over Metal1 through {} um of oxide, plus the fringe of the outer and inner edges, half",
            METAL1_TO_TOP_METAL2_M * 1e6
        ),
        "*    at each end, and the crossings of the inner lead under the turns from LA to LB.".to_string(),
        "* ext = 1 leaves out the capacitances, for an extraction whose wires carry them. The resistance stays, because".to_string(),
        "*    the project's extractions give the spiral's own wires no resistance.".to_string(),
        "* lext moves that much of the series inductance out of L1, or adds that much where it is negative. The line's".to_string(),
        "*    extraction writes what it moves as an inductor in series, because ngspice couples only the inductors".to_string(),
        "*    of one subcircuit, and adds the inductance of the routes beside a spiral where no inductor may stand.".to_string(),
        ".subckt inductor2 LA LB SUB w=8u s=2u d=29u nr_r=2 ldc=0 ext=0 lext=0".to_string(),
        ".param outer = {d + 2*nr_r*w + 2*(nr_r - 1)*s}".to_string(),
        ".param inductance = {ldc > 0 ? ldc : sqrt(-1)}".to_string(),
        ".param length = {4*nr_r*(outer - w) - 4*nr_r*(nr_r - 1)*(w + s)}".to_string(),
        format!(".param resistance = {{{TOP_METAL2_SHEET_OHM}*length/w}}"),
        format!(
            ".param row = {{floor((w - {:e})/{:e} + 1e-6) + 1}}",
            (2 * TV2_C.value.max(TV2_D.value) + TV2_A.value) as f64 * 1e-9,
            (TV2_A.value + TV2_B.value) as f64 * 1e-9
        ),
        format!(
            ".param wiring = {{{TOP_METAL2_SHEET_OHM}*(w/2 + {lead:e})/w + {TOP_METAL1_SHEET_OHM}*(2*(nr_r - 1)*(w + s) + w/2 + {lead:e})/w + (2*nr_r - 1)*{TOP_VIA2_OHM}/(row*row) + {TOP_VIA2_OHM}/(row*{})}}",
            via_row(PAD_LENGTH)
        ),
        format!(".param skin = {{resistance*{skin_ohm:.6}}}"),
        format!(".param skin_inductance = {{skin*{skin_time:.6e}}}"),
        format!(
            ".param shunt = {{(w*length*{:.6e} + 4*(outer + d)*{:.6e})/2}}",
            epsilon / METAL1_TO_TOP_METAL2_M,
            fringe_per_edge()
        ),
        format!(
            ".param across = {{(nr_r - 1)*w*w*{:.6e}}}",
            epsilon / TOP_METAL1_TO_TOP_METAL2_M
        ),
        ".param series_inductance = {inductance - skin_inductance - lext}".to_string(),
        "L1 LA series {series_inductance > 0 ? series_inductance : sqrt(-1)}".to_string(),
        format!("Rskin series inner {{skin}} {resistor}"),
        "Lskin series inner {skin_inductance}".to_string(),
        format!("R1 inner LB {{resistance + wiring}} {resistor}"),
        "C1 LA SUB {(1 - ext)*shunt}".to_string(),
        "C2 LB SUB {(1 - ext)*shunt}".to_string(),
        "C3 LA LB {(1 - ext)*across}".to_string(),
        ".ends inductor2".to_string(),
    ];
    lines.join("\n") + "\n"
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geometry::holes;
    use crate::primitives::assert_refused;

    fn refused(spiral: Spiral, parameter: &str) {
        assert_refused(&spiral, spiral.generate(), parameter);
    }

    fn sized(width_nm: Nm, spacing_nm: Nm, outer_nm: Nm, turns: i64) -> Spiral {
        Spiral {
            width_nm,
            spacing_nm,
            outer_nm,
            turns,
        }
    }

    #[test]
    fn default_spiral_against_the_modified_wheeler_expression() {
        // Hand calculation: 2.34 mu0 4 x 50 um / (1 + 2.75 x 36 / 100) = 295.5 pH
        let spiral = Spiral::default();
        let henry = spiral.wheeler_henry();
        println!(
            "{} pH, {:.3} ohm, inner {} nm",
            henry * 1e12,
            spiral.dc_ohm(),
            spiral.inner_nm()
        );
        assert!((henry * 1e12 - 295.5).abs() < 0.5, "{henry}");
        assert_eq!(spiral.inner_nm(), 32_000);

        // Hand sum: 4 turns' sides of 60 um, less 4 x 2 x 1 x 10 um, is 400 um of 8 um trace at 11 mohm per square
        assert!((spiral.length_m() - 400e-6).abs() < 1e-12);
        assert!((spiral.turns_ohm() - 0.011 * 400.0 / 8.0).abs() < 1e-9);
    }

    #[test]
    fn default_spiral_sums_to_the_drawn_partial_inductance() {
        // The bars run from the LA pad's edge through the two turns and the jog to the LB pad's edge
        let spiral = Spiral::default();
        let bars = spiral.bars().unwrap();
        let henry = spiral.partial_henry().unwrap();
        println!(
            "{} bars, {:.1} pH, modified Wheeler {:.1} pH",
            bars.len(),
            henry * 1e12,
            spiral.wheeler_henry() * 1e12
        );
        assert_eq!(bars.len(), 1 + 5 + 1 + 5 + 1);
        assert_eq!(bars[0].start, (48_000 - 4_000, -LEAD_IN));
        assert_eq!(bars[bars.len() - 1].end.1, -LEAD_IN);
        for pair in bars.windows(2) {
            assert_eq!(pair[0].end, pair[1].start, "the path breaks between {pair:?}");
        }

        // The plan's 65 um spiral sums to 235.8 pH, against 231.9 pH from the earlier Python sum and 233 pH
        // from a filament integration of its drawing with the leads to the pad edge
        let plan = Spiral {
            outer_nm: 65_000,
            ..Spiral::default()
        };
        let earlier = plan.partial_henry().unwrap();
        println!("65 um outer: {:.1} pH", earlier * 1e12);
        assert!((earlier * 1e12 - 233.0).abs() < 233.0 * 0.03, "{earlier}");
        assert!(henry > earlier);
    }

    #[test]
    fn model_inductance_falls_with_frequency_by_the_skin_branch() {
        let spiral = Spiral::default();
        let low = spiral.model_henry(1e6).unwrap();
        let partial = spiral.partial_henry().unwrap();
        let high = spiral.model_henry(6e9).unwrap();
        println!(
            "{:.2} pH at 1 MHz, {:.2} pH at 6 GHz, partial sum {:.2} pH",
            low * 1e12,
            high * 1e12,
            partial * 1e12
        );
        assert!((low / partial - 1.0).abs() < 1e-4);
        assert!(high < low && high > 0.93 * low && high < 0.98 * low);
    }

    #[test]
    fn sizing_lands_within_half_a_step_of_the_target() {
        for (turns, target) in [(2, 250e-12), (2, 467e-12), (1, 120e-12)] {
            let base = Spiral {
                turns,
                ..Spiral::default()
            };
            let spiral = sized_for(target, 6e9, &base).unwrap();
            let reached = spiral.model_henry(6e9).unwrap();
            let step_up = Spiral {
                outer_nm: spiral.outer_nm + SIZING_STEP,
                ..spiral.clone()
            };
            let per_step = step_up.model_henry(6e9).unwrap() - reached;
            println!(
                "{turns} turns for {:.1} pH: {} nm outer, {:.2} pH at 6 GHz, {:.2} pH a step",
                target * 1e12,
                spiral.outer_nm,
                reached * 1e12,
                per_step * 1e12
            );
            assert!((reached - target).abs() <= per_step / 2.0 + 1e-16);
            assert_eq!(spiral.outer_nm % SIZING_STEP, 0);
        }
    }

    #[test]
    fn sizing_refuses_a_target_beyond_the_drawable_range() {
        let error = sized_for(100e-12, 6e9, &Spiral::default()).unwrap_err();
        println!("{error}");
        assert_eq!(error.parameter, "outer_nm");
        assert!(error.reason.contains("100.0 pH at 6 GHz lies outside"));
        assert!(sized_for(5e-9, 6e9, &Spiral::default()).is_err());
    }

    #[test]
    fn dc_resistance_matches_the_drawn_wiring() {
        let spiral = Spiral::default();
        let cell = spiral.generate().unwrap();

        // Count the TopVia2 cuts: three squares of 4 x 4 and a pad of 4 x 3 in a two-turn spiral
        let cuts = cell
            .shapes
            .iter()
            .filter(|shape| shape.layer == Layer::TopVia2)
            .count() as i64;
        assert_eq!(spiral.cuts_per_via(), (16, 12));
        assert_eq!(cuts, 3 * 16 + 12);

        // Hand sum: turns 400/8 squares, LA lead (4 + 7)/8 squares of TopMetal2,
        // jog 10/8 and LB lead (10 + 4 + 7)/8 squares of TopMetal1, the cuts
        let hand = 0.011 * 400.0 / 8.0
            + 0.011 * 11.0 / 8.0
            + 0.018 * 31.0 / 8.0
            + 3.0 * 1.1 / 16.0
            + 1.1 / 12.0;
        println!("{:.4} ohm, hand sum {hand:.4} ohm", spiral.dc_ohm());
        assert!((spiral.dc_ohm() - hand).abs() < 1e-9);
    }

    #[test]
    fn schematic_carries_the_drawn_sizes() {
        let cell = Spiral::default().generate().unwrap();
        assert_eq!(cell.schematic.ports, vec!["LA", "LB", "VSS"]);
        let line = &cell.schematic.lines[0];
        println!("{line}");
        assert!(line.starts_with("XL1 LA LB VSS inductor2 w=8u s=2u d=32u nr_r=2 ldc="));
        assert!(line.ends_with(&format!("ldc={:.2}p", Spiral::default().partial_henry().unwrap() * 1e12)));
        assert_eq!(cell.subcircuits[0].name, "shield");
    }

    #[test]
    fn each_turn_is_one_top_metal2_piece() {
        for turns in 1..=4 {
            let spiral = sized(6_000, 2_000, 150_000, turns);
            let cell = spiral.generate().unwrap();
            let marker = cell
                .shapes
                .iter()
                .find(|shape| shape.layer == Layer::Ind && shape.purpose == purpose::DRAWING)
                .unwrap()
                .rect;
            let pieces: Vec<Rect> = cell
                .shapes
                .iter()
                .filter(|shape| shape.layer == Layer::TopMetal2)
                .map(|shape| shape.rect)
                .filter(|rect| rect.y0 >= marker.y0)
                .collect();
            let groups = pieces_of(&pieces);
            println!("{turns} turns: {groups} TopMetal2 pieces inside the marker");
            assert_eq!(groups, turns as usize);
        }
    }

    /// Count groups of rectangles that overlap or touch.
    fn pieces_of(rects: &[Rect]) -> usize {
        let mut group: Vec<usize> = (0..rects.len()).collect();
        fn root(group: &mut Vec<usize>, index: usize) -> usize {
            let mut at = index;
            while group[at] != at {
                at = group[at];
            }
            at
        }
        for a in 0..rects.len() {
            for b in a + 1..rects.len() {
                let (p, q) = (rects[a], rects[b]);
                if p.x0 <= q.x1 && q.x0 <= p.x1 && p.y0 <= q.y1 && q.y0 <= p.y1 {
                    let (ra, rb) = (root(&mut group, a), root(&mut group, b));
                    group[ra] = rb;
                }
            }
        }
        (0..rects.len())
            .filter(|&index| root(&mut group, index) == index)
            .count()
    }

    #[test]
    fn top_metal2_keeps_the_spacing() {
        let spiral = Spiral::default();
        let cell = spiral.generate().unwrap();
        let pieces: Vec<Rect> = cell
            .shapes
            .iter()
            .filter(|shape| shape.layer == Layer::TopMetal2)
            .map(|shape| shape.rect)
            .collect();
        for (index, a) in pieces.iter().enumerate() {
            for b in &pieces[index + 1..] {
                let apart_x = (b.x0 - a.x1).max(a.x0 - b.x1);
                let apart_y = (b.y0 - a.y1).max(a.y0 - b.y1);
                let touching = apart_x <= 0 && apart_y <= 0;
                assert!(
                    touching || apart_x >= spiral.spacing_nm || apart_y >= spiral.spacing_nm,
                    "{a:?} and {b:?} are closer than the spacing"
                );
            }
        }
    }

    #[test]
    fn shield_under_the_spiral_closes_no_loop() {
        let cell = Spiral::default().generate().unwrap();
        for layer in [Layer::Metal1, Layer::Activ] {
            let rects: Vec<Rect> = cell
                .shapes
                .iter()
                .filter(|shape| shape.layer == layer)
                .map(|shape| shape.rect)
                .collect();
            assert_eq!(holes(&rects), 0, "{} closes a loop", layer.name());
        }
    }

    #[test]
    fn parameters_just_past_each_bound_are_refused() {
        refused(sized(8_000, 2_000, 65_000, 0), "turns");
        refused(sized(4_000, 2_000, 150_000, 5), "turns");
        refused(sized(1_990, 2_000, 65_000, 2), "width_nm");
        refused(sized(20_010, 2_000, 300_000, 2), "width_nm");
        refused(sized(8_000, 1_990, 65_000, 2), "spacing_nm");
        refused(sized(8_000, 2_005, 65_000, 2), "spacing_nm");
        refused(sized(8_000, 2_000, 300_010, 2), "outer_nm");
        refused(sized(8_000, 2_000, 63_990, 2), "outer_nm");
        assert!(sized(8_000, 2_000, 64_000, 2).generate().is_ok());
        assert!(sized(20_000, 2_000, 300_000, 4).generate().is_ok());
    }

    #[test]
    fn skin_branch_matches_the_skin_resistance_at_both_frequencies() {
        let (resistance, time) = skin_branch();
        for frequency in SKIN_FIT_HZ {
            let x = 2.0 * std::f64::consts::PI * frequency * time;
            let added = resistance * x * x / (1.0 + x * x);
            let wanted = skin_factor(frequency) - 1.0;
            println!("{frequency} Hz: branch {added:.4}, skin {wanted:.4}");
            assert!((added - wanted).abs() < 1e-9);
        }

        // Hand calculation at 6 GHz: delta = sqrt(3.3e-8 / (pi 6e9 4 pi 1e-7)) = 1.18 um, 2 delta (1 - exp(-1.27)) = 1.70 um
        assert!((skin_factor(6e9) - 3.0 / 1.70).abs() < 0.02);
        assert!((skin_factor(1e3) - 1.0).abs() < 1e-3);
    }

    #[test]
    fn capacitance_matches_a_hand_sum() {
        // Area: 400 um x 8 um x 8.854e-12 x 4.1 / 9.73 um = 11.94 fF
        // Fringe: 4 x (68 + 32) um x 1.40 x (3 / 9.73)^0.222 x 36.3 aF/um = 15.66 fF
        let (shunt, across) = Spiral::default().capacitance_farad();
        println!(
            "{} fF to the shield, {} fF across",
            shunt * 1e15,
            across * 1e15
        );
        assert!((shunt * 1e15 - 27.6).abs() < 0.3);
        assert!((across * 1e15 - 0.83).abs() < 0.02);
    }
}
