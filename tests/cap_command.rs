// ------------------------------------------------------------------------------
// cap_command.rs : libcage cap on good and bad input
// ------------------------------------------------------------------------------

mod common;

use common::{libcage, refused_without_writing, scratch};

fn cap(args: &[&str]) -> (bool, String, String) {
    let mut all = vec!["cap"];
    all.extend_from_slice(args);
    libcage(&all)
}

fn refused(args: &[&str], word: &str) {
    let dir = scratch(&format!("cap_{}", word.replace(' ', "_")));
    let out = dir.to_str().unwrap();
    let mut all = vec!["cap"];
    all.extend_from_slice(args);
    all.extend(["--out", out]);
    refused_without_writing(&all, word, &dir);
}

#[test]
fn writes_the_three_cells() {
    let dir = scratch("cap_good");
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
