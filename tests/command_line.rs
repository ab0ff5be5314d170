// ------------------------------------------------------------------------------
// command_line.rs : help and refusals of every command
// ------------------------------------------------------------------------------

mod common;

use std::path::{Path, PathBuf};
use std::process::Command;

use common::{libcage, scratch};

/// Each command with words that its help must hold: an input, an output.
const COMMANDS: [(&str, &str, &str); 8] = [
    ("size", "--vcg-read", "design.toml"),
    ("emit", "design.toml", "predicted.inc"),
    ("cap", "--target", "ficc.pred.spice"),
    ("cage-check", "FILE.gds", "one line per floating gate"),
    ("compare", "--extracted", "ratio"),
    ("leak-check", "design.toml", "leakage.sp"),
    ("pair-check", "pair_check.sp", "run.sp"),
    ("check", "design.toml", "verdict"),
];

/// An empty folder of its own for one case.
fn empty(name: &str) -> PathBuf {
    let dir = scratch(&format!("cli_{}", name));
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn listing(dir: &Path) -> Vec<String> {
    let mut names: Vec<String> = std::fs::read_dir(dir)
        .unwrap()
        .map(|e| e.unwrap().file_name().to_string_lossy().to_string())
        .collect();
    names.sort();
    names
}

fn run(args: &[&str]) -> (Option<i32>, String, String) {
    let out = Command::new(env!("CARGO_BIN_EXE_libcage")).args(args).output().expect("libcage runs");
    (
        out.status.code(),
        String::from_utf8_lossy(&out.stdout).to_string(),
        String::from_utf8_lossy(&out.stderr).to_string(),
    )
}

/// The command must exit with `code` and one line naming `word`, print
/// nothing on standard output and leave `dir` as it was.
fn refused(args: &[&str], code: i32, word: &str, dir: &Path) {
    let before = listing(dir);
    let (status, stdout, stderr) = run(args);
    assert_eq!(status, Some(code), "{:?}: {}", args, stderr);
    assert!(stdout.is_empty(), "{:?} printed {}", args, stdout);
    assert_eq!(stderr.lines().count(), 1, "{:?}: {}", args, stderr);
    assert!(stderr.starts_with("libcage: "), "{}", stderr);
    assert!(stderr.contains(word), "'{}' not in {}", word, stderr);
    assert_eq!(listing(dir), before, "{:?} wrote into {}", args, dir.display());
}

// ------------------------------------------------------------------------------
// Help
// ------------------------------------------------------------------------------

#[test]
fn every_command_is_covered() {
    let (ok, stdout, _) = libcage(&["--help"]);
    assert!(ok);
    let listed: Vec<&str> = stdout
        .lines()
        .skip_while(|l| !l.starts_with("Commands:"))
        .skip(1)
        .take_while(|l| !l.trim().is_empty())
        .filter_map(|l| l.split_whitespace().next())
        .filter(|name| *name != "help")
        .collect();
    let covered: Vec<&str> = COMMANDS.iter().map(|c| c.0).collect();
    assert_eq!(listed, covered);
}

#[test]
fn help_names_inputs_outputs_and_exit_codes() {
    for (command, input, output) in COMMANDS {
        for args in [[command, "--help"], ["help", command], [command, "-h"]] {
            let (status, stdout, stderr) = run(&args);
            assert_eq!(status, Some(0), "{:?}: {}", args, stderr);
            assert!(stderr.is_empty(), "{:?}: {}", args, stderr);
            for word in ["Inputs", "Outputs", "Exit codes", "  0  ", "  1  ", "  2  ", "usage error", input, output] {
                assert!(stdout.contains(word), "{:?}: '{}' not in\n{}", args, word, stdout);
            }
        }
    }
}

#[test]
fn tool_help_and_its_exit_codes() {
    for args in [&["--help"][..], &["help"], &["-h"]] {
        let (status, stdout, _) = run(args);
        assert_eq!(status, Some(0));
        assert!(stdout.contains("Exit codes:") && stdout.contains("libcage help CMD"), "{}", stdout);
    }
}

#[test]
fn no_or_unknown_command() {
    let dir = empty("command");
    refused(&[], 2, "no command given", &dir);
    refused(&["nosuch"], 2, "unknown command 'nosuch'", &dir);
    refused(&["help", "nosuch"], 2, "unknown command 'nosuch'", &dir);
    std::fs::remove_dir_all(&dir).ok();
}

// ------------------------------------------------------------------------------
// Refusals, each in an empty folder that must stay empty
// ------------------------------------------------------------------------------

#[test]
fn size_refusals() {
    let dir = empty("size");
    let out = dir.join("out");
    let out = out.to_str().unwrap();
    refused(&["size", "--dvth", "0.1", "--vdd", "1.8", "--vcg-read", "1.4", "--out", out], 2, "--bits", &dir);
    refused(&["size", "--bits", "8", "--dvth", "0.1", "--vdd", "1.8", "--vcg-read", "1.4"], 2, "--out", &dir);
    refused(&["size", "--bits", "8.5", "--dvth", "0.1", "--vdd", "1.8", "--vcg-read", "1.4", "--out", out], 2, "not a whole number", &dir);
    refused(&["size", "--bits", "8", "--dvth", "0.1", "--vdd", "1.8", "--vcg-read", "1.4", "--out", out, "--bogus", "1"], 2, "unknown option '--bogus'", &dir);
    refused(&["size", "--bits", "8", "--dvth", "0.1", "--vdd", "1.61", "--vcg-read", "1.4", "--out", out], 1, "--vdd", &dir);
    refused(&["size", "--bits", "8", "--dvth", "0.1", "--vdd", "1.8", "--vcg-read", "1.4", "--out", out, "--kit", "nokit"], 1, "nokit", &dir);
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn emit_refusals() {
    let dir = empty("emit");
    let d = dir.to_str().unwrap();
    refused(&["emit", "--views", "spice"], 2, "<DIR> is required", &dir);
    refused(&["emit", "--views", "spice,oas", d], 2, "unknown view 'oas'", &dir);
    refused(&["emit", "--views", "spice", "--views", "gds", d], 2, "given twice", &dir);
    refused(&["emit", "--views", "spice", d, "extra"], 2, "unexpected argument 'extra'", &dir);
    refused(&["emit", "--views", "spice", d], 1, "design.toml", &dir);
    refused(&["emit", "--views", "verilog", d], 1, "design.toml", &dir);
    // The datasheet takes its figures from a run, and the run is read by it alone
    refused(&["emit", "--views", "spice,gds,lef,datasheet", d], 2, "--run <RUNDIR> is required", &dir);
    refused(&["emit", "--views", "spice", "--run", d, d], 1, "--run is read by the datasheet view alone", &dir);
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn emit_writes_no_view_when_the_run_is_missing() {
    let dir = empty("emit_sized");
    let d = dir.to_str().unwrap();
    let (ok, _, stderr) = libcage(&["size", "--bits", "8", "--dvth", "0.1", "--vdd", "1.8", "--vcg-read", "1.4", "--out", d]);
    assert!(ok, "{}", stderr);
    assert_eq!(listing(&dir), ["design.toml", "size.txt"]);
    let run = dir.join("nosuch");
    let run = run.to_str().unwrap();
    refused(&["emit", "--views", "datasheet,spice", d, "--run", run], 1, "no such run folder", &dir);
    refused(&["emit", "--views", "spice,gds,lef,verilog,datasheet", "--run", run, d], 1, "no such run folder", &dir);
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn cap_refusals() {
    let dir = empty("cap");
    let out = dir.join("out");
    let out = out.to_str().unwrap();
    refused(&["cap", "--target", "30f", "--out", out], 2, "--kit", &dir);
    refused(&["cap", "--kit", "sky130A", "--out", out], 2, "--target", &dir);
    refused(&["cap", "--target", "30f", "--kit", "--out", out], 2, "needs a value", &dir);
    refused(&["cap", "--target", "30", "--kit", "sky130A", "--out", out], 2, "not a capacitance", &dir);
    refused(&["cap", "--target", "30f", "--kit", "nokit", "--out", out], 1, "nokit", &dir);
    refused(&["cap", "--target", "20p", "--kit", "sky130A", "--out", out], 1, "does not fit", &dir);
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn cage_check_refusals() {
    let dir = empty("cage");
    let gds = dir.join("ficc.gds");
    let gds = gds.to_str().unwrap();
    refused(&["cage-check"], 2, "<FILE.gds> is required", &dir);
    refused(&["cage-check", gds, "ficc", "extra"], 2, "unexpected argument 'extra'", &dir);
    refused(&["cage-check", gds], 1, "ficc.gds", &dir);
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn compare_refusals() {
    let dir = empty("compare");
    let d = dir.to_str().unwrap();
    let netlist = dir.join("nvpair.spice");
    let netlist = netlist.to_str().unwrap();
    let pred = dir.join("ficc.pred.spice");
    let pred = pred.to_str().unwrap();
    refused(&["compare"], 1, "--pred FILE is required", &dir);
    refused(&["compare", "--pred", pred], 1, "--extracted DIR is required", &dir);
    refused(&["compare", "--pairs"], 2, "needs a value", &dir);
    refused(&["compare", "--pairs", netlist, "--pred", pred], 1, "no other option", &dir);
    refused(&["compare", "--pairs", netlist], 1, "nvpair.spice", &dir);
    refused(&["compare", "--pred", pred, "--extracted", d], 1, "ficc.pred.spice", &dir);
    refused(&["compare", "--extracted", d, "--colour", "red"], 2, "unknown option '--colour'", &dir);
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn leak_check_refusals() {
    let dir = empty("leak");
    let d = dir.to_str().unwrap();
    refused(&["leak-check"], 2, "<DIR> is required", &dir);
    refused(&["leak-check", d, d], 2, "unexpected argument", &dir);
    refused(&["leak-check", d], 1, "design.toml", &dir);
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn pair_check_refusals() {
    let dir = empty("pair");
    let d = dir.to_str().unwrap();
    let netlist = dir.join("nvpair.spice");
    let netlist = netlist.to_str().unwrap();
    refused(&["pair-check", d], 2, "<EXTRACTED.spice> is required", &dir);
    refused(&["pair-check", d, netlist], 1, "nvpair.spice", &dir);
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn check_refusals_never_start_signoff() {
    let dir = empty("check");
    let design = dir.join("design");
    let root = dir.join("root");
    std::fs::create_dir_all(&design).unwrap();
    std::fs::create_dir_all(&root).unwrap();
    let bin = common::stand_in_program(&dir, "signoff", "touch \"$(dirname \"$0\")/called\"\necho 'SIGNOFF PASS nvreg8'\n");
    let d = design.to_str().unwrap();
    for (args, code, word) in [
        (vec!["check"], 2, "<DIR> is required"),
        (vec!["check", d, "extra"], 2, "unexpected argument 'extra'"),
        (vec!["check", "--bogus", d], 2, "unknown option '--bogus'"),
        (vec!["check", d], 1, "design.toml"),
    ] {
        let out = Command::new(env!("CARGO_BIN_EXE_libcage"))
            .args(&args)
            .env("PATH", format!("{}:{}", bin.display(), std::env::var("PATH").unwrap()))
            .env("LIBCAGE_ROOT", &root)
            .output()
            .unwrap();
        let stderr = String::from_utf8_lossy(&out.stderr);
        assert_eq!(out.status.code(), Some(code), "{:?}: {}", args, stderr);
        assert!(out.stdout.is_empty());
        assert_eq!(stderr.lines().count(), 1, "{}", stderr);
        assert!(stderr.contains(word), "'{}' not in {}", word, stderr);
        assert!(listing(&design).is_empty() && listing(&root).is_empty(), "{:?} wrote", args);
        assert!(!bin.join("called").exists(), "{:?} started signoff", args);
    }
    std::fs::remove_dir_all(&dir).ok();
}
