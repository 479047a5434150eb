//! Layout primitives

pub mod pair;
pub mod switch;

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

/// Every delivered cell, built from the switch's parameters.
pub fn library(switch: &switch::Switch) -> Result<Vec<crate::cell::Cell>, ParameterError> {
    let switch = switch.generate()?;
    let switch_pair = pair::tiled_pair(&switch, "switch_pair", &["VSS"], switch::RING_OVERLAP);
    Ok(vec![switch, switch_pair])
}
