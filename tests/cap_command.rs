// ------------------------------------------------------------------------------
// cap_command.rs : libcage cap on good and bad input
// ------------------------------------------------------------------------------

use std::path::PathBuf;
use std::process::Command;

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("libcage_cap_{}_{}", name, std::process::id()));
    std::fs::remove_dir_all(&dir).ok();
    dir
}

fn cap(args: &[&str]) -> (bool, String, String) {
    let out = Command::new(env!("CARGO_BIN_EXE_libcage"))
        .arg("cap")
        .args(args)
        .output()
        .expect("libcage runs");
    (
        out.status.success(),
        String::from_utf8_lossy(&out.stdout).to_string(),
        String::from_utf8_lossy(&out.stderr).to_string(),
    )
}

fn refused(args: &[&str], word: &str) {
    let dir = scratch(&word.replace(' ', "_"));
    let out = dir.to_str().unwrap();
    let mut all = args.to_vec();
    all.extend(["--out", out]);
    let (ok, stdout, stderr) = cap(&all);
    assert!(!ok, "{:?} was accepted", args);
    assert!(stdout.is_empty());
    assert_eq!(stderr.lines().count(), 1, "reason on one line: {}", stderr);
    assert!(stderr.contains(word), "'{}' not in: {}", word, stderr);
    assert!(!dir.exists(), "{:?} wrote {}", args, dir.display());
}

#[test]
fn writes_the_three_cells() {
    let dir = scratch("good");
    let (ok, stdout, _) = cap(&["--target", "30f", "--kit", "sky130A", "--out", dir.to_str().unwrap()]);
    assert!(ok);
    assert!(stdout.contains("C(FG,CG) FiCC"));
    for cell in ["ficc", "ficc_probe", "comb_probe"] {
        assert!(dir.join(format!("{}.gds", cell)).exists());
        let spice = std::fs::read_to_string(dir.join(format!("{}.spice", cell))).unwrap();
        assert!(spice.contains("sky130_fd_pr__nfet_g5v0d10v5"));
    }
    assert!(dir.join("ficc.pred.spice").exists());
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn unknown_kit() {
    refused(&["--target", "30f", "--kit", "nokit"], "nokit");
}

#[test]
fn not_a_capacitance() {
    refused(&["--target", "30V", "--kit", "sky130A"], "not a capacitance");
    refused(&["--target", "30", "--kit", "sky130A"], "not a capacitance");
}

#[test]
fn zero_and_negative() {
    refused(&["--target", "0f", "--kit", "sky130A"], "above zero");
    refused(&["--target", "-3f", "--kit", "sky130A"], "above zero");
}

#[test]
fn beyond_what_fits() {
    refused(&["--target", "20p", "--kit", "sky130A"], "does not fit");
    refused(&["--target", "1a", "--kit", "sky130A"], "does not fit");
}

#[test]
fn garbled_arguments() {
    refused(&["--target", "30f", "--kit"], "needs a value");
    refused(&["--target", "30f", "--kit", "sky130A", "--colour", "red"], "unknown option");
    refused(&["--kit", "sky130A"], "--target");
    refused(&["--target", "30f", "--kit", "sky130A", "extra"], "unexpected argument");
}
