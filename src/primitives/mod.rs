//! Layout primitives

pub mod gate_driver;
pub mod guard_ring;
pub mod mim;
pub mod pair;
pub mod rppd;
pub mod shield;
pub mod spiral;
pub mod switch;
pub mod varactor;

use std::fmt;

/// A parameter outside a generator's drawable range.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct ParameterError {
    pub cell: &'static str,
    pub parameter: &'static str,
    pub value: i64,
    pub reason: String,
}

impl fmt::Display for ParameterError {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(
            formatter,
            "{}: parameter {} = {} is refused: {}",
            self.cell, self.parameter, self.value, self.reason
        )
    }
}

impl std::error::Error for ParameterError {}

/// Check that a generator refused its parameters for the named one, and named it in its message.
#[cfg(test)]
pub(crate) fn assert_refused(
    parameters: &impl fmt::Debug,
    drawn: Result<crate::cell::Cell, ParameterError>,
    parameter: &str,
) {
    match drawn {
        Err(error) => {
            assert_eq!(error.parameter, parameter, "{error}");
            assert!(error.to_string().contains(parameter), "{error}");
        }
        Ok(_) => panic!("{parameters:?} was drawn, but {parameter} is out of range"),
    }
}

/// Refuse a value outside an inclusive range.
pub fn within(
    cell: &'static str,
    parameter: &'static str,
    value: i64,
    minimum: i64,
    maximum: i64,
) -> Result<(), ParameterError> {
    if value < minimum || value > maximum {
        return Err(ParameterError {
            cell,
            parameter,
            value,
            reason: format!("the drawable range is {minimum} to {maximum}"),
        });
    }
    Ok(())
}

/// Refuse a length off the manufacturing grid.
pub fn on_grid(
    cell: &'static str,
    parameter: &'static str,
    value: i64,
) -> Result<(), ParameterError> {
    if value % crate::tech::GRID != 0 {
        return Err(ParameterError {
            cell,
            parameter,
            value,
            reason: format!("it must lie on the {} nm grid", crate::tech::GRID),
        });
    }
    Ok(())
}

/// Refuse a length that cannot be halved on the manufacturing grid, for shapes centred on it.
pub fn halvable(
    cell: &'static str,
    parameter: &'static str,
    value: i64,
) -> Result<(), ParameterError> {
    let step = 2 * crate::tech::GRID;
    if value % step != 0 {
        return Err(ParameterError {
            cell,
            parameter,
            value,
            reason: format!("it must be a multiple of {step} nm"),
        });
    }
    Ok(())
}

/// Parameters of every delivered primitive.
#[derive(Debug, Clone, Default, PartialEq, Eq, Hash)]
pub struct Library {
    pub switch: switch::Switch,
    pub spiral: spiral::Spiral,
    pub shield: shield::Shield,
    pub varactor: varactor::MosCapacitanceArray,
    pub mim: mim::MimCapacitorArray,
    pub guard_ring: guard_ring::GuardRing,
    pub gate_driver: gate_driver::GateDriver,
}

/// Every delivered cell, each alone and in a tiled pair, and the line's switch and spiral sizes.
pub fn library(parameters: &Library) -> Result<Vec<crate::cell::Cell>, ParameterError> {
    let switch = parameters.switch.generate()?;
    let spiral = parameters.spiral.generate()?;
    let shield = parameters.shield.generate()?;
    let varactor = parameters.varactor.generate()?;
    let mim = parameters.mim.generate()?;
    let switch_pair = pair::tiled_pair(&switch, "switch_pair", &["VSS"], switch::RING_OVERLAP);
    let spiral_pair = pair::tiled_pair(&spiral, "spiral_pair", &["VSS"], shield::FRAME_OVERLAP);
    let shield_pair = pair::tiled_pair(&shield, "shield_pair", &["VSS"], shield::FRAME_OVERLAP);
    let varactor_pair = pair::tiled_pair(
        &varactor,
        "mos_capacitance_array_pair",
        &["VSS"],
        switch::RING_OVERLAP,
    );
    let mim_pair = pair::tiled_pair(&mim, "mim_capacitor_array_pair", &[], -mim::PAIR_GAP);
    let mut sized = vec![
        switch::Switch::of_width_um(100).generate_as("switch_w100")?,
        switch::Switch::of_width_um(25).generate_as("switch_w25")?,
    ];
    for (name, spiral) in spiral::line_sizes()? {
        sized.push(spiral.generate_as(&name)?);
    }
    let guard_ring = parameters.guard_ring.generate()?;
    let guard_ring_pair = pair::tiled_pair(
        &guard_ring,
        "guard_ring_pair",
        &["VSS"],
        guard_ring::pair_overlap(&parameters.guard_ring),
    );
    let gate_driver = parameters.gate_driver.generate()?;
    let gate_driver_pair = pair::tiled_pair(
        &gate_driver,
        "gate_driver_pair",
        &["VDD", "VSS"],
        gate_driver::PAIR_OVERLAP,
    );
    let mut cells = vec![
        switch,
        switch_pair,
        spiral,
        spiral_pair,
        shield,
        shield_pair,
        varactor,
        varactor_pair,
        mim,
        mim_pair,
        guard_ring,
        guard_ring_pair,
        gate_driver,
        gate_driver_pair,
    ];
    cells.extend(sized);
    Ok(cells)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn library_holds_the_line_switches() {
        let cells = library(&Library::default()).unwrap();
        for (name, line) in [
            ("switch_w100", "w=100u l=0.13u ng=20"),
            ("switch_w25", "w=25u l=0.13u ng=5"),
        ] {
            let found: Vec<_> = cells.iter().filter(|cell| cell.name == name).collect();
            assert_eq!(found.len(), 1, "{name} is in the library once");
            let cell = found[0];
            println!("{name}: {}", cell.schematic.lines[0]);
            assert_eq!(cell.schematic.name, name);
            assert!(cell.schematic.lines[0].contains(line), "{name} is not {line}");
        }
    }
}
