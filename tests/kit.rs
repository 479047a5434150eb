//! Technology constants against the kit's own files

use std::fs;
use std::path::PathBuf;

use suwline::tech::{self, Layer, purpose};

fn kit_file(relative: &str) -> String {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the process kits");
    let path = PathBuf::from(root).join("ihp-sg13g2").join(relative);
    println!("reading {}", path.display());
    fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
}

/// Read a number that follows `"name":` in the kit's rule values.
fn rule_value(json: &str, name: &str) -> f64 {
    let key = format!("\"{name}\":");
    let start = json
        .find(&key)
        .unwrap_or_else(|| panic!("rule {name} is not in the kit's rule values"))
        + key.len();
    let text: String = json[start..]
        .chars()
        .skip_while(|c| c.is_whitespace())
        .take_while(|c| c.is_ascii_digit() || *c == '.' || *c == '-')
        .collect();
    text.parse()
        .unwrap_or_else(|_| panic!("rule {name}: {text:?} is not a number"))
}

/// Read the GDS layer and datatype of a layer purpose from the layer properties.
fn layer_source(lyp: &str, name: &str) -> (i16, i16) {
    let key = format!("<name>{name}</name>");
    let start = lyp
        .find(&key)
        .unwrap_or_else(|| panic!("{name} is not in the layer properties"))
        + key.len();
    let rest = &lyp[start..];
    let open = rest.find("<source>").expect("a source follows the name") + "<source>".len();
    let close = rest[open..].find("</source>").expect("the source closes") + open;
    let (layer, datatype) = rest[open..close].split_once('/').unwrap_or_else(|| {
        panic!(
            "{name}: source {:?} is not layer/datatype",
            &rest[open..close]
        )
    });
    (
        layer.trim().parse().unwrap(),
        datatype.trim().parse().unwrap(),
    )
}

/// Read `name=value` inside one subcircuit or library section of a model file.
fn model_parameter(text: &str, section: &str, name: &str) -> f64 {
    let start = text
        .find(section)
        .unwrap_or_else(|| panic!("{section} is not in the model file"));
    let key = name.to_string();
    let body = &text[start..];
    let at = body
        .match_indices(&key)
        .find(|(index, _)| {
            let after = body[index + key.len()..].trim_start();
            after.starts_with('=')
        })
        .unwrap_or_else(|| panic!("{name} is not set under {section}"))
        .0;
    let value: String = body[at + key.len()..]
        .trim_start()
        .trim_start_matches('=')
        .trim_start()
        .chars()
        .take_while(|c| c.is_ascii_digit() || matches!(c, '.' | 'e' | 'E' | '-' | '+'))
        .collect();
    value
        .parse()
        .unwrap_or_else(|_| panic!("{name}: {value:?} is not a number"))
}

#[test]
fn rules_equal_the_kit_rule_deck() {
    let json = kit_file("libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json");
    assert_eq!(
        (rule_value(&json, "grid") * 1000.0).round() as i64,
        tech::GRID
    );
    for rule in tech::RULES {
        let kit = (rule_value(&json, rule.name) * 1000.0).round() as i64;
        println!("{} = {} nm, kit {} nm", rule.name, rule.value, kit);
        assert_eq!(rule.value, kit, "rule {} differs from the kit", rule.name);
    }
}

#[test]
fn layers_equal_the_kit_layer_properties() {
    let lyp = kit_file("libs.tech/klayout/tech/sg13g2.lyp");
    for layer in Layer::ALL {
        let drawing = layer_source(&lyp, &format!("{}.drawing", layer.name()));
        println!("{} drawing {:?}", layer.name(), drawing);
        assert_eq!(
            drawing,
            (layer.number(), purpose::DRAWING),
            "{}",
            layer.name()
        );
        if layer.is_metal() {
            assert_eq!(
                layer_source(&lyp, &format!("{}.pin", layer.name())),
                (layer.number(), purpose::PIN)
            );
            assert_eq!(
                layer_source(&lyp, &format!("{}.text", layer.name())),
                (layer.number(), purpose::TEXT)
            );
        }
    }
}

#[test]
fn resistor_constants_equal_the_kit_models() {
    let corners = kit_file("libs.tech/ngspice/models/cornerRES.lib");
    assert_eq!(
        model_parameter(&corners, ".LIB res_typ", "rsh_rppd"),
        tech::RPPD_SHEET_OHM
    );
    assert_eq!(
        model_parameter(&corners, ".LIB res_bcs", "rsh_rppd"),
        tech::RPPD_SHEET_BCS_OHM
    );
    let models = kit_file("libs.tech/ngspice/models/resistors_mod.lib");
    assert_eq!(
        model_parameter(&models, ".subckt rppd", "rzspec"),
        tech::RPPD_HEAD_OHM_M
    );
    let rppd = &models[models.find(".subckt rppd").expect("the kit models rppd")..];
    let bias_line = rppd
        .lines()
        .find(|line| line.contains("weff=w+"))
        .expect("rppd's effective width has a bias");
    let bias: f64 = bias_line
        .split("weff=w+")
        .nth(1)
        .unwrap()
        .trim()
        .parse()
        .unwrap();
    assert_eq!(bias, tech::RPPD_WIDTH_BIAS_M);
}

#[test]
fn metal_sheet_resistance_equals_the_kit_extraction() {
    let extraction = kit_file("libs.tech/magic/ihp-sg13g2-extract.tech");
    let line = extraction
        .lines()
        .find(|line| line.trim_start().starts_with("resist (allm2)/metal2"))
        .expect("the extraction rules give Metal2 a sheet resistance");
    let milliohm: f64 = line.split_whitespace().last().unwrap().parse().unwrap();
    assert_eq!(milliohm / 1000.0, tech::METAL_THIN_SHEET_OHM);
}

#[test]
fn a_changed_rule_would_be_caught() {
    let json = r#"{ "drc_rules": { "Act_b": 0.22 } }"#;
    let kit = (rule_value(json, "Act_b") * 1000.0).round() as i64;
    assert_ne!(kit, tech::ACT_B.value);
}

#[test]
#[should_panic(expected = "is not in the kit's rule values")]
fn a_missing_rule_fails() {
    rule_value(r#"{ "drc_rules": {} }"#, "Act_b");
}
