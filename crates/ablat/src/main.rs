use std::path::PathBuf;
use std::process::ExitCode;

use ablat::build::{build, Options};

const USAGE: &str = "usage: ablat build (CELL... | --all) [--out DIR] [--root DIR]";

fn run(arguments: &[String]) -> Result<(), String> {
    let (command, rest) = arguments.split_first().ok_or(USAGE)?;
    if command != "build" {
        return Err(format!("unknown command {command:?}; {USAGE}"));
    }

    let mut options = Options { cells: Vec::new(), all: false, out: PathBuf::from("build"), root: PathBuf::from(".") };
    let mut words = rest.iter();
    while let Some(word) = words.next() {
        match word.as_str() {
            "--all" => options.all = true,
            "--out" => options.out = PathBuf::from(words.next().ok_or("--out needs a folder")?),
            "--root" => options.root = PathBuf::from(words.next().ok_or("--root needs a folder")?),
            flag if flag.starts_with('-') => return Err(format!("unknown option {flag}; {USAGE}")),
            cell => options.cells.push(cell.to_string()),
        }
    }
    if options.all == !options.cells.is_empty() {
        return Err(USAGE.to_string());
    }

    for built in build(&options)? {
        println!("{built}");
    }
    Ok(())
}

fn main() -> ExitCode {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    match run(&arguments) {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("ablat: {message}");
            ExitCode::FAILURE
        }
    }
}
