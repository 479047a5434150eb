//! suwline command

use std::path::PathBuf;
use std::process::ExitCode;

const USAGE: &str = "usage: suwline [--out FOLDER]\n\nWrites the GDS, LEF and SPICE views of every cell into FOLDER/gds, FOLDER/lef and FOLDER/spice, and the spiral model into FOLDER/models (default build).";

fn main() -> ExitCode {
    let mut out = PathBuf::from("build");
    let mut arguments = std::env::args().skip(1);
    while let Some(argument) = arguments.next() {
        match argument.as_str() {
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

    match suwline::build(&suwline::primitives::Library::default(), &out) {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("suwline: {error}");
            ExitCode::FAILURE
        }
    }
}
