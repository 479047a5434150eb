//! suwline command

use std::path::PathBuf;
use std::process::ExitCode;

const USAGE: &str = "usage: suwline [--out FOLDER] [--switches WIDTH...]\n\nWrites the GDS, LEF and SPICE views of every cell into FOLDER/gds, FOLDER/lef and FOLDER/spice, and the spiral model into FOLDER/models (default build).\nWith --switches, writes instead one switch cell switch_wWIDTH for each width in um, in fingers of 5 um, for the topology study.";

fn main() -> ExitCode {
    let mut out = PathBuf::from("build");
    let mut switches: Option<Vec<i64>> = None;
    let mut arguments = std::env::args().skip(1);
    while let Some(argument) = arguments.next() {
        if let Some(widths) = switches.as_mut() {
            match argument.parse::<i64>() {
                Ok(width) => {
                    widths.push(width);
                    continue;
                }
                Err(_) if argument.starts_with('-') => {}
                Err(_) => {
                    eprintln!(
                        "suwline: switch width {argument} is not a whole number of um\n{USAGE}"
                    );
                    return ExitCode::from(2);
                }
            }
        }
        match argument.as_str() {
            "--switches" => switches = Some(Vec::new()),
            "--out" => match arguments.next() {
                Some(folder) => out = PathBuf::from(folder),
                None => {
                    eprintln!("{USAGE}");
                    return ExitCode::from(2);
                }
            },
            "-h" | "--help" => {
                println!("{USAGE}");
                return ExitCode::SUCCESS;
            }
            other => {
                eprintln!("suwline: unknown argument {other}\n{USAGE}");
                return ExitCode::from(2);
            }
        }
    }

    let built = match switches {
        Some(widths) => suwline::build_switches(&widths, &out),
        None => suwline::build(&suwline::primitives::Library::default(), &out),
    };
    match built {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("suwline: {error}");
            ExitCode::FAILURE
        }
    }
}
