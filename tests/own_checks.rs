// ------------------------------------------------------------------------------
// own_checks.rs : own check commands on missing and garbled input
// ------------------------------------------------------------------------------

mod common;

use common::libcage;

fn scratch(name: &str) -> std::path::PathBuf {
    let dir = common::scratch(&format!("own_{}", name));
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn fails(args: &[&str], word: &str) {
    let (ok, _, stderr) = libcage(args);
    assert!(!ok, "{:?} passed", args);
    assert_eq!(stderr.lines().count(), 1, "{}", stderr);
    assert!(stderr.contains(word), "'{}' not in {}", word, stderr);
}

#[test]
fn missing_design() {
    let dir = scratch("missing");
    let d = dir.to_str().unwrap();
    fails(&["leak-check", d], "design.toml");
    fails(&["emit", "--views", "spice", d], "design.toml");
    fails(&["pair-check", d, &format!("{}/nvpair.spice", d)], "nvpair.spice");
    fails(&["compare", "--pred", &format!("{}/ficc.pred.spice", d), "--extracted", d], "ficc.pred.spice");
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn garbled_design() {
    let dir = scratch("garbled");
    let d = dir.to_str().unwrap();
    std::fs::write(dir.join("design.toml"), "[leakage\ntotal_na = ").unwrap();
    fails(&["leak-check", d], "design.toml");
    fails(&["emit", "--views", "spice", d], "design.toml");
    std::fs::write(dir.join("design.toml"), "[coupling]\nalpha = 0.9\n").unwrap();
    std::fs::write(dir.join("nvpair.spice"), ".subckt nvpair\n.ends\n").unwrap();
    fails(&["pair-check", d, &format!("{}/nvpair.spice", d)], "alpha_predicted");
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn unknown_view() {
    let dir = scratch("view");
    fails(&["emit", "--views", "spice,oas", dir.to_str().unwrap()], "unknown view");
    std::fs::remove_dir_all(&dir).ok();
}
