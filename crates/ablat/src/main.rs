use std::path::PathBuf;
use std::process::ExitCode;

use ablat::build::{build, Options};
use ablat::char;

const USAGE: &str = "usage: ablat build (CELL... | --all) [--out DIR] [--root DIR]
       ablat char CELL... --corner NAME... [--setup FILE] [--out DIR] [--jobs N] [--root DIR]";

fn run(arguments: &[String]) -> Result<(), String> {
    let (command, rest) = arguments.split_first().ok_or(USAGE)?;
    match command.as_str() {
        "build" => run_build(rest),
        "char" => run_char(rest),
        _ => Err(format!("unknown command {command:?}\n{USAGE}")),
    }
}

fn run_char(rest: &[String]) -> Result<(), String> {
    let mut options = char::Options {
        cells: Vec::new(),
        corners: Vec::new(),
        setup: PathBuf::from("tech/char.toml"),
        root: PathBuf::from("."),
        out: PathBuf::from("build/char"),
        jobs: None,
    };
    let mut words = rest.iter().peekable();
    while let Some(word) = words.next() {
        match word.as_str() {
            "--corner" => {
                while let Some(name) = words.next_if(|next| !next.starts_with('-')) {
                    options.corners.push(name.clone());
                }
            }
            "--setup" => options.setup = PathBuf::from(words.next().ok_or("--setup needs a file")?),
            "--out" => options.out = PathBuf::from(words.next().ok_or("--out needs a folder")?),
            "--root" => options.root = PathBuf::from(words.next().ok_or("--root needs a folder")?),
            "--jobs" => {
                let count = words.next().ok_or("--jobs needs a count")?;
                options.jobs = Some(count.parse().map_err(|_| format!("--jobs {count}: not a count"))?);
            }
            flag if flag.starts_with('-') => return Err(format!("unknown option {flag}\n{USAGE}")),
            cell => options.cells.push(cell.to_string()),
        }
    }
    for written in char::run(&options)? {
        println!("{written}");
    }
    Ok(())
}

fn run_build(rest: &[String]) -> Result<(), String> {
    let mut options = Options { cells: Vec::new(), all: false, out: PathBuf::from("build"), root: PathBuf::from(".") };
    let mut words = rest.iter();
    while let Some(word) = words.next() {
        match word.as_str() {
            "--all" => options.all = true,
            "--out" => options.out = PathBuf::from(words.next().ok_or("--out needs a folder")?),
            "--root" => options.root = PathBuf::from(words.next().ok_or("--root needs a folder")?),
            flag if flag.starts_with('-') => return Err(format!("unknown option {flag}\n{USAGE}")),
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
