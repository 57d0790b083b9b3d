//! One ngspice process in pipe mode. Each command is followed by an echo of a
//! marker, and the reply is read up to that marker, so that every error line
//! belongs to the command that caused it.

use std::fs::File;
use std::io::{BufRead, BufReader, Read, Seek, SeekFrom, Write};
use std::path::Path;
use std::process::{Child, ChildStdin, ChildStdout, Command, Stdio};

pub struct Session {
    child: Child,
    input: ChildStdin,
    output: BufReader<ChildStdout>,
    errors: File,
    errors_read: u64,
    serial: usize,
}

const FAILURES: [&str; 8] =
    ["error", "could not", "cannot", "timestep too small", "aborted", "no such", "not found", "unknown"];

/// A reply line that reports a failure.
pub fn failure(line: &str) -> bool {
    let lower = line.to_lowercase();
    FAILURES.iter().any(|word| lower.contains(word))
}

impl Session {
    pub fn start(folder: &Path) -> Result<Session, String> {
        std::fs::create_dir_all(folder).map_err(|error| format!("{}: {error}", folder.display()))?;
        let log = folder.join("ngspice.stderr");
        let errors = File::create(&log).map_err(|error| format!("{}: {error}", log.display()))?;
        let mut child = Command::new("ngspice")
            .args(["-p", "-n"])
            .current_dir(folder)
            .env("OMP_NUM_THREADS", "1")
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .stderr(errors)
            .spawn()
            .map_err(|error| format!("ngspice: {error}"))?;
        let input = child.stdin.take().ok_or("ngspice: no stdin")?;
        let output = BufReader::new(child.stdout.take().ok_or("ngspice: no stdout")?);
        let errors = File::open(&log).map_err(|error| format!("{}: {error}", log.display()))?;
        let mut session = Session { child, input, output, errors, errors_read: 0, serial: 0 };
        session.command("set num_threads=1")?;
        session.command("set filetype=binary")?;
        Ok(session)
    }

    /// Sends one command and returns its reply lines; a reply or stderr line
    /// that reports a failure is an error.
    pub fn command(&mut self, text: &str) -> Result<Vec<String>, String> {
        self.serial += 1;
        let marker = format!("@@ablat-{}", self.serial);
        writeln!(self.input, "{text}\necho {marker}").map_err(|error| format!("ngspice: {error}"))?;
        self.input.flush().map_err(|error| format!("ngspice: {error}"))?;

        let mut reply = Vec::new();
        loop {
            let mut line = String::new();
            let read = self.output.read_line(&mut line).map_err(|error| format!("ngspice: {error}"))?;
            if read == 0 {
                return Err(format!("ngspice ended during {:?}", first_words(text)));
            }
            let line = line.trim_end().to_string();
            // After an error ngspice prints its prompt and the echo on one line.
            if line.ends_with(&marker) && !line.ends_with(&format!("echo {marker}")) {
                break;
            }
            if !line.starts_with("ngspice ") {
                reply.push(line);
            }
        }

        let mut fresh = String::new();
        self.errors.seek(SeekFrom::Start(self.errors_read)).map_err(|error| format!("ngspice stderr: {error}"))?;
        self.errors_read += self.errors.read_to_string(&mut fresh).map_err(|error| format!("ngspice stderr: {error}"))? as u64;
        if let Some(line) = reply.iter().map(String::as_str).chain(fresh.lines()).find(|line| failure(line)) {
            return Err(format!("ngspice, {:?}: {}", first_words(text), line.trim()));
        }
        Ok(reply)
    }

    /// Makes the circuit whose title is `title` the current one, by the number
    /// that `setcirc` lists beside it.
    pub fn select(&mut self, title: &str) -> Result<(), String> {
        let listing = self.command("setcirc")?;
        let number = circuit_number(&listing, title)?;
        self.command(&format!("setcirc {number}"))?;
        Ok(())
    }

    /// Values of vectors or expressions, as `print` gives them one a line.
    pub fn values(&mut self, names: &[String]) -> Result<Vec<f64>, String> {
        let mut result = Vec::new();
        for name in names {
            let reply = self.command(&format!("print {name}"))?;
            result.push(printed_value(&reply, name)?);
        }
        Ok(result)
    }

    pub fn finish(mut self) -> Result<(), String> {
        let _ = writeln!(self.input, "quit");
        let _ = self.input.flush();
        let status = self.child.wait().map_err(|error| format!("ngspice: {error}"))?;
        if !status.success() {
            return Err(format!("ngspice exited with {status}"));
        }
        Ok(())
    }
}

impl Drop for Session {
    fn drop(&mut self) {
        if self.child.try_wait().ok().flatten().is_none() {
            let _ = self.child.kill();
            let _ = self.child.wait();
        }
    }
}

fn first_words(text: &str) -> String {
    text.split_whitespace().take(2).collect::<Vec<_>>().join(" ")
}

/// The number in a `print` reply "name = value".
pub fn printed_value(reply: &[String], name: &str) -> Result<f64, String> {
    let lines: Vec<&String> = reply.iter().filter(|line| line.contains(" = ")).collect();
    match lines.as_slice() {
        [line] => {
            let (left, right) = line.split_once(" = ").expect("a line with =");
            if !left.trim().eq_ignore_ascii_case(name) {
                return Err(format!("print {name}: the reply names {:?}", left.trim()));
            }
            right.trim().parse::<f64>().map_err(|_| format!("print {name}: unreadable value {:?}", right.trim()))
        }
        _ => Err(format!("print {name}: {} lines with a value, expected one", lines.len())),
    }
}

/// The number of the circuit titled `title` in a `setcirc` listing, whose
/// lines read "Current\t1\ttitle" or "\t2\ttitle".
pub fn circuit_number(listing: &[String], title: &str) -> Result<usize, String> {
    let mut found = Vec::new();
    for line in listing {
        let fields: Vec<&str> = line.split('\t').collect();
        if fields.len() == 3 && fields[2].trim().eq_ignore_ascii_case(title) {
            let number = fields[1].trim().parse::<usize>().map_err(|_| format!("setcirc: unreadable line {line:?}"))?;
            found.push(number);
        }
    }
    match found.as_slice() {
        [number] => Ok(*number),
        [] => Err(format!("setcirc lists no circuit {title:?}")),
        _ => Err(format!("setcirc lists {} circuits {title:?}", found.len())),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn lines(text: &str) -> Vec<String> {
        text.lines().map(String::from).collect()
    }

    #[test]
    fn circuit_found_by_title_in_either_place() {
        let listing = lines("List of circuits loaded:\n\nCurrent\t1\tablat char ss_125 0\n\t2\tablat char tt_025 0");
        assert_eq!(circuit_number(&listing, "ablat char tt_025 0").unwrap(), 2);
        assert_eq!(circuit_number(&listing, "ablat char ss_125 0").unwrap(), 1);
    }

    #[test]
    fn circuit_missing_twice_or_garbled_fails() {
        let listing = lines("Current\t1\tablat char tt_025 0");
        assert!(circuit_number(&listing, "ablat char ss_125 0").is_err());
        let twice = lines("Current\t1\tablat char tt_025 0\n\t2\tablat char tt_025 0");
        assert!(circuit_number(&twice, "ablat char tt_025 0").unwrap_err().contains("2 circuits"));
        let garbled = lines("Current\tone\tablat char tt_025 0");
        assert!(circuit_number(&garbled, "ablat char tt_025 0").is_err());
    }

    #[test]
    fn printed_values() {
        assert_eq!(printed_value(&lines("i(vpwr_c0l0) = -4.00234e-09"), "i(vpwr_c0l0)").unwrap(), -4.00234e-09);
        assert!(printed_value(&lines("i(vpwr_c0l1) = 1e-9"), "i(vpwr_c0l0)").is_err());
        assert!(printed_value(&lines("i(vpwr_c0l0) = many"), "i(vpwr_c0l0)").is_err());
        assert!(printed_value(&lines(""), "i(vpwr_c0l0)").is_err());
        assert!(printed_value(&lines("a = 1\nb = 2"), "a").is_err());
    }

    #[test]
    fn failure_lines() {
        assert!(failure("Error: no such vector v(q)"));
        assert!(failure("doAnalyses: TRAN:  Timestep too small; trouble with node"));
        assert!(!failure("No. of Data Rows : 5014"));
    }
}
