//! Line parameters against the topology study

use suwline::line::Line;
use suwline::primitives::gate_driver::GateDriver;
use suwline::primitives::spiral::{LINE_SPIRALS, line_sizes};

fn study() -> toml::Value {
    let path = concat!(env!("CARGO_MANIFEST_DIR"), "/study/line.toml");
    let text = std::fs::read_to_string(path).expect("study/line.toml is readable");
    text.parse().expect("study/line.toml is TOML")
}

fn chosen() -> toml::Value {
    study()["chosen"].clone()
}

fn number(row: &toml::Value, key: &str) -> f64 {
    match &row[key] {
        toml::Value::Float(value) => *value,
        toml::Value::Integer(value) => *value as f64,
        other => panic!("{key} is {other:?}, not a number"),
    }
}

#[test]
fn spiral_sizes_equal_the_chosen_candidate() {
    let recorded = chosen()["spiral"]
        .as_array()
        .expect("[[chosen.spiral]] rows")
        .clone();
    assert_eq!(recorded.len(), LINE_SPIRALS.len(), "one size a role");
    let sizes = line_sizes().unwrap();
    for ((size, (name, spiral)), row) in LINE_SPIRALS.iter().zip(&sizes).zip(&recorded) {
        println!(
            "{name}: {} pH at 6 GHz, {} turns of {} nm, {} nm outer",
            size.target_ph, size.turns, size.width_nm, spiral.outer_nm
        );
        assert_eq!(row["role"].as_str(), Some(size.role));
        assert_eq!(number(row, "target_6ghz_ph"), size.target_ph);
        assert_eq!(number(row, "turns") as i64, size.turns);
        assert_eq!(
            (number(row, "width_um") * 1000.0).round() as i64,
            size.width_nm
        );
        assert_eq!(
            (number(row, "spacing_um") * 1000.0).round() as i64,
            spiral.spacing_nm
        );
        assert_eq!(
            (number(row, "outer_um") * 1000.0).round() as i64,
            spiral.outer_nm,
            "{name}"
        );
    }
}

#[test]
fn gate_driver_widths_equal_the_study_inverter() {
    let line = study()["line"].clone();
    let driver = GateDriver::default();
    println!(
        "gate driver: NMOS {} nm and PMOS {} nm",
        driver.nmos_width_nm, driver.pmos_width_nm
    );
    assert_eq!(
        (number(&line, "inverter_nmos_um") * 1000.0).round() as i64,
        driver.nmos_width_nm
    );
    assert_eq!(
        (number(&line, "inverter_pmos_um") * 1000.0).round() as i64,
        driver.pmos_width_nm
    );
}

/// Every difference between a parameter set and study/line.toml, one line each.
fn differences(line: &Line, study: &toml::Value) -> Vec<String> {
    let chosen = &study["chosen"];
    let table = &study["line"];
    let mut found = Vec::new();
    fn differ(found: &mut Vec<String>, name: &str, ours: f64, recorded: f64) {
        if (ours - recorded).abs() > 1e-9 {
            found.push(format!(
                "{name}: the generator has {ours}, study/line.toml {recorded}"
            ));
        }
    }
    differ(
        &mut found,
        "series_switch_um",
        line.series_switch_um as f64,
        number(chosen, "series_switch_um"),
    );
    differ(
        &mut found,
        "shunt_switch_um",
        line.shunt_switch_um as f64,
        number(chosen, "shunt_switch_um"),
    );
    differ(
        &mut found,
        "shunt_switch_um of [line]",
        line.shunt_switch_um as f64,
        number(table, "shunt_switch_um"),
    );
    differ(
        &mut found,
        "junction_shunt_ohm_slow_hot",
        line.junction_shunt_ohm_slow_hot,
        number(chosen, "junction_shunt_ohm_slow_hot"),
    );
    differ(
        &mut found,
        "fine_cells",
        line.fine_cells as f64,
        number(chosen, "fine_cells"),
    );
    differ(
        &mut found,
        "spiral_clearance_um",
        line.spiral_clearance as f64 / 1000.0,
        number(table, "spiral_clearance_um"),
    );
    differ(
        &mut found,
        "route_leg_um",
        line.route_leg as f64 / 1000.0,
        number(table, "route_leg_um"),
    );
    differ(
        &mut found,
        "route_width_um",
        line.route_width as f64 / 1000.0,
        number(table, "route_width_um"),
    );
    let fills = chosen["drawn_fill"].as_array().cloned().unwrap_or_default();
    for arm in &line.arms {
        let recorded = &table["delay_arm"][arm.cell];
        differ(
            &mut found,
            &format!("{} cells", arm.cell),
            arm.cells as f64,
            number(recorded, "cells"),
        );
        match fills
            .iter()
            .find(|row| row["cell"].as_str() == Some(arm.cell))
        {
            Some(row) => {
                differ(
                    &mut found,
                    &format!("{} end_node_ff", arm.cell),
                    arm.end_node_ff,
                    number(row, "end_node_ff"),
                );
                differ(
                    &mut found,
                    &format!("{} inner_node_ff", arm.cell),
                    arm.inner_node_ff,
                    number(row, "inner_node_ff"),
                );
            }
            None => found.push(format!("{}: no [[chosen.drawn_fill]] row", arm.cell)),
        }
    }
    let steps = table["steps_ps"].as_array().cloned().unwrap_or_default();
    let bits = table["bits"].as_array().cloned().unwrap_or_default();
    for arm in &line.arms {
        let recorded: Vec<f64> = bits
            .iter()
            .zip(&steps)
            .filter(|(bit, _)| bit.as_str() == Some(arm.cell))
            .map(|(_, step)| {
                step.as_float()
                    .or(step.as_integer().map(|v| v as f64))
                    .unwrap_or(f64::NAN)
            })
            .collect();
        if recorded.is_empty() {
            found.push(format!("{}: not among the bits of [line]", arm.cell));
        }
        for step in recorded {
            differ(
                &mut found,
                &format!("{} step_ps", arm.cell),
                arm.step_ps,
                step,
            );
        }
    }
    found
}

#[test]
fn line_parameters_equal_the_chosen_candidate() {
    let found = differences(&Line::default(), &study());
    for line in &found {
        println!("{line}");
    }
    assert!(
        found.is_empty(),
        "{} differences from study/line.toml",
        found.len()
    );
}

#[test]
fn a_changed_line_parameter_is_found() {
    let study = study();
    let mut line = Line::default();
    line.series_switch_um = 125;
    let found = differences(&line, &study);
    println!("{found:?}");
    assert_eq!(found.len(), 1);
    assert!(found[0].starts_with("series_switch_um"));

    let mut line = Line::default();
    line.arms[1].inner_node_ff += 0.1;
    let found = differences(&line, &study);
    println!("{found:?}");
    assert_eq!(found.len(), 1);
    assert!(found[0].contains("inner_node_ff"));
}
