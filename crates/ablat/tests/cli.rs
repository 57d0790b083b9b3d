//! `ablat build` from the command line: what it writes, and how it refuses.

use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

/// A scratch project root with the committed template and CDLs, and the
/// given text as ab_dfxtp_tspc_1's CDL.
fn scratch(name: &str, cdl: Option<&str>) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("ablat-cli-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(folder.join("tech")).unwrap();
    std::fs::create_dir_all(folder.join("cells")).unwrap();
    std::fs::copy(root().join("tech/template.toml"), folder.join("tech/template.toml")).unwrap();
    for entry in std::fs::read_dir(root().join("cells")).unwrap() {
        let path = entry.unwrap().path();
        std::fs::copy(&path, folder.join("cells").join(path.file_name().unwrap())).unwrap();
    }
    if let Some(text) = cdl {
        std::fs::write(folder.join("cells/ab_dfxtp_tspc_1.cdl"), text).unwrap();
    }
    folder
}

fn ablat(root: &Path, arguments: &[&str]) -> (bool, String, String) {
    let out = root.join("out");
    let output = Command::new(env!("CARGO_BIN_EXE_ablat"))
        .args(arguments)
        .args(["--out", out.to_str().unwrap(), "--root", root.to_str().unwrap()])
        .output()
        .unwrap();
    (
        output.status.success(),
        String::from_utf8_lossy(&output.stdout).into_owned(),
        String::from_utf8_lossy(&output.stderr).into_owned(),
    )
}

fn assert_one_line_error(stderr: &str) {
    assert_eq!(stderr.trim_end().lines().count(), 1, "not one line: {stderr}");
    assert!(stderr.starts_with("ablat: "), "{stderr}");
}

#[test]
fn builds_every_view_of_the_cell() {
    let folder = scratch("all", None);
    let (ok, stdout, stderr) = ablat(&folder, &["build", "--all"]);
    assert!(ok, "{stderr}");
    for view in ["gds/ab_dfxtp_tspc_1.gds", "mag/ab_dfxtp_tspc_1.mag", "lef/ab_dfxtp_tspc_1.lef", "cdl/ab_dfxtp_tspc_1.cdl"] {
        assert!(folder.join("out").join(view).is_file(), "no {view}");
        assert!(stdout.contains(view));
    }
}

#[test]
fn the_same_sources_give_the_same_bytes() {
    let folder = scratch("twice", None);
    assert!(ablat(&folder, &["build", "ab_dfxtp_tspc_1"]).0);
    let first = std::fs::read(folder.join("out/gds/ab_dfxtp_tspc_1.gds")).unwrap();
    assert!(ablat(&folder, &["build", "ab_dfxtp_tspc_1"]).0);
    let second = std::fs::read(folder.join("out/gds/ab_dfxtp_tspc_1.gds")).unwrap();
    assert_eq!(first, second);
}

#[test]
fn unknown_cell_is_one_line_and_writes_nothing() {
    let folder = scratch("nosuch", None);
    let (ok, _, stderr) = ablat(&folder, &["build", "ab_nosuch_1"]);
    assert!(!ok);
    assert_one_line_error(&stderr);
    assert!(stderr.contains("ab_nosuch_1"));
    assert!(!folder.join("out/lef").exists());
}

#[test]
fn garbled_cdl_is_one_line_and_writes_nothing() {
    let text = std::fs::read_to_string(root().join("cells/ab_dfxtp_tspc_1.cdl")).unwrap();
    let garbled = text.replacen("w=0.70", "w=0.7.0", 1);
    assert_ne!(text, garbled);
    let folder = scratch("garbled", Some(&garbled));
    let (ok, _, stderr) = ablat(&folder, &["build", "--all"]);
    assert!(!ok);
    assert_one_line_error(&stderr);
    assert!(stderr.contains("line "), "{stderr}");
    assert!(!folder.join("out/lef").exists());
}

#[test]
fn cdl_missing_a_device_is_refused() {
    let text = std::fs::read_to_string(root().join("cells/ab_dfxtp_tspc_1.cdl")).unwrap();
    let shorter: String = text.lines().filter(|line| !line.starts_with("XKN3")).map(|line| format!("{line}\n")).collect();
    let folder = scratch("short", Some(&shorter));
    let (ok, _, stderr) = ablat(&folder, &["build", "ab_dfxtp_tspc_1"]);
    assert!(!ok);
    assert_one_line_error(&stderr);
    assert!(!folder.join("out/lef").exists());
}

#[test]
fn device_just_wider_than_the_row_is_refused() {
    let text = std::fs::read_to_string(root().join("cells/ab_dfxtp_tspc_1.cdl")).unwrap();
    let wider: String = text
        .lines()
        .map(|line| if line.starts_with("XMN6 ") { line.replace("w=0.70", "w=0.705") } else { line.to_string() } + "\n")
        .collect();
    assert_ne!(text, wider);
    let folder = scratch("wider", Some(&wider));
    let (ok, _, stderr) = ablat(&folder, &["build", "ab_dfxtp_tspc_1"]);
    assert!(!ok);
    assert_one_line_error(&stderr);
    assert!(stderr.contains("XMN6 is 705 nm wide"), "{stderr}");
    assert!(!folder.join("out/lef").exists());
}

#[test]
fn missing_template_is_one_line() {
    let folder = scratch("template", None);
    std::fs::remove_file(folder.join("tech/template.toml")).unwrap();
    let (ok, _, stderr) = ablat(&folder, &["build", "--all"]);
    assert!(!ok);
    assert_one_line_error(&stderr);
}

#[test]
fn lef_macro_line_is_corrected() {
    let folder = scratch("lef", None);
    assert!(ablat(&folder, &["build", "ab_dfxtp_tspc_1"]).0);
    let lef = std::fs::read_to_string(folder.join("out/lef/ab_dfxtp_tspc_1.lef")).unwrap();
    assert!(lef.lines().any(|line| line == "MACRO ab_dfxtp_tspc_1"));
    assert!(!lef.contains("MACRO ab_dfxtp_tspc_1 ;"));
    assert!(lef.contains("SITE unit ;"));
}
