// ------------------------------------------------------------------------------
// own_checks.rs : own check commands on missing and garbled input
// ------------------------------------------------------------------------------

mod common;

use std::path::Path;

use common::{libcage, libcage_with, stand_in_ngspice};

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
    fails(&["compare", "--pairs", &format!("{}/nvpair.spice", d)], "nvpair.spice");
    let pred = format!("{}/nvslice.pred.spice", d);
    fails(&["compare", "--bitlines", &format!("{}/nvslice.spice", d), "--pred", &pred], "nvslice.pred.spice");
    std::fs::write(&pred, ".param c_pred_rbl = 5e-15\n.param c_pred_rbl_b = 5e-15\n").unwrap();
    fails(&["compare", "--bitlines", &format!("{}/nvslice.spice", d), "--pred", &pred], "nvslice.spice");
    fails(&["compare", "--bitlines", &format!("{}/nvslice.spice", d)], "--pred");
    fails(&["compare", "--bitlines", &format!("{}/nvslice.spice", d), "--pred", &pred, "--pairs", d], "no other option");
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
    fails(&["compare", "--pairs", &format!("{}/nvpair.spice", d)], "no capacitance on RBL");
    std::fs::write(dir.join("nvpair.spice"), ".subckt nvpair RBL RBL_B\nC0 RBL RBL_B\n.ends\n").unwrap();
    fails(&["compare", "--pairs", &format!("{}/nvpair.spice", d)], "capacitor line with 3 fields");
    std::fs::write(dir.join("nvslice.pred.spice"), ".param c_pred_rbl = 5e-15\n.param c_pred_rbl_b = 5e-15\n").unwrap();
    std::fs::write(dir.join("nvslice.spice"), ".subckt nvslice D Q\nC0 rbl VSS 5f\n.ends\n").unwrap();
    let bitlines = |word: &str| {
        fails(&["compare", "--bitlines", &format!("{}/nvslice.spice", d), "--pred", &format!("{}/nvslice.pred.spice", d)], word)
    };
    bitlines("no capacitance on RBL_B");
    std::fs::write(dir.join("nvslice.spice"), "C0 rbl VSS 5f\nC1 rbl_b VSS 5f\n").unwrap();
    bitlines("not an extracted netlist");
    std::fs::write(dir.join("nvslice.spice"), ".subckt nvslice D Q\nC0 rbl VSS 5f\nC1 rbl_b VSS 5f\n.ends\n").unwrap();
    std::fs::write(dir.join("nvslice.pred.spice"), ".param c_pred_rbl = five\n").unwrap();
    bitlines("is not a number");
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn unknown_view() {
    let dir = scratch("view");
    fails(&["emit", "--views", "spice,oas", dir.to_str().unwrap()], "unknown view");
    std::fs::remove_dir_all(&dir).ok();
}

// ------------------------------------------------------------------------------
// Own checks against a stand-in ngspice
// ------------------------------------------------------------------------------

/// A design written by libcage size at the given supply.
fn sized(dir: &Path, vdd: &str) {
    let out = dir.join("design");
    let (ok, _, stderr) = libcage(&[
        "size", "--bits", "8", "--dvth", "0.1", "--vdd", vdd, "--vcg-read", "1.4", "--out", out.to_str().unwrap(),
    ]);
    assert!(ok, "{}", stderr);
}

/// design.toml with the off current of every leakage row of `device` doubled,
/// and the total raised to match.
fn double_ioff(text: &str, device: &str) -> String {
    let mut out = Vec::new();
    let mut current = String::new();
    let mut count = 0.0;
    let mut added_na = 0.0;
    for line in text.lines() {
        if let Some(name) = line.strip_prefix("device  = ") {
            current = name.trim_matches('"').to_string();
        }
        if let Some(value) = line.strip_prefix("count   = ") {
            count = value.parse::<f64>().unwrap();
        }
        match line.strip_prefix("ioff_pa = ") {
            Some(value) if current == format!("sky130_fd_pr__{}", device) => {
                let value = value.parse::<f64>().unwrap();
                added_na += count * value * 1e-3;
                out.push(format!("ioff_pa = {:.4}", 2.0 * value));
            }
            _ => out.push(line.to_string()),
        }
    }
    let text = out.join("\n") + "\n";
    let at = text.find("total_na = ").unwrap();
    let end = at + text[at..].find('\n').unwrap();
    let total: f64 = text[at + "total_na = ".len()..end].parse().unwrap();
    format!("{}total_na = {:.4}{}", &text[..at], total + added_na, &text[end..])
}

/// A stand-in for ngspice that checks the supply of the leakage deck and
/// prints, for each device row of `design` in order, the off current that the
/// table gives it, as an operating point that agrees with the table would.
fn leakage_stand_in(design: &str, supply: &str) -> String {
    let mut script = format!("grep -q '^Vdd vdd 0 {}$' \"$2\" || exit 1\n", supply);
    let rows = design.lines().filter_map(|l| l.strip_prefix("ioff_pa = ")).enumerate();
    for (k, value) in rows {
        script.push_str(&format!("echo 'ioff{} = {}e-12'\n", k, value.trim()));
    }
    script
}

#[test]
fn leak_check_refuses_one_class_doubled() {
    let dir = scratch("leak_doubled");
    sized(&dir, "1.8");
    let design = dir.join("design");
    let text = std::fs::read_to_string(design.join("design.toml")).unwrap();
    let bin = stand_in_ngspice(&dir, &leakage_stand_in(&text, "1.8900"));
    let d = design.to_str().unwrap();
    let (ok, stdout, stderr) = libcage_with(&["leak-check", d], &bin, &dir);
    assert!(ok, "{}", stderr);
    assert!(stdout.contains("1.890 V"), "{}", stdout);

    let text = std::fs::read_to_string(design.join("design.toml")).unwrap();
    for (device, other) in [("nfet_01v8", "pfet_01v8"), ("pfet_01v8", "nfet_01v8")] {
        std::fs::write(design.join("design.toml"), double_ioff(&text, device)).unwrap();
        let (ok, _, stderr) = libcage_with(&["leak-check", d], &bin, &dir);
        assert!(!ok, "{} doubled passed", device);
        assert!(stderr.contains(device) && !stderr.contains(other), "{}", stderr);
    }
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn leak_check_refuses_a_negative_count() {
    let dir = scratch("leak_count");
    sized(&dir, "1.8");
    let design = dir.join("design");
    let text = std::fs::read_to_string(design.join("design.toml")).unwrap();
    let bin = stand_in_ngspice(&dir, &leakage_stand_in(&text, "1.8900"));
    let first = text.find("count   = 16").unwrap();
    for bad in ["count   = -16", "count   = 16.0", "count   = \"16\""] {
        let garbled = format!("{}{}{}", &text[..first], bad, &text[first + "count   = 16".len()..]);
        std::fs::write(design.join("design.toml"), garbled).unwrap();
        let (ok, _, stderr) = libcage_with(&["leak-check", design.to_str().unwrap()], &bin, &dir);
        assert!(!ok, "{} passed", bad);
        assert!(stderr.contains("is not a whole number of at least 1"), "{}", stderr);
    }
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn leak_check_biases_at_the_design_supply() {
    let dir = scratch("leak_supply");
    sized(&dir, "1.98");
    let text = std::fs::read_to_string(dir.join("design").join("design.toml")).unwrap();
    let bin = stand_in_ngspice(&dir, &leakage_stand_in(&text, "2.0790"));
    let design = dir.join("design");
    let (ok, stdout, stderr) = libcage_with(&["leak-check", design.to_str().unwrap()], &bin, &dir);
    assert!(ok, "{}", stderr);
    assert!(stdout.contains("2.079 V"), "{}", stdout);
    std::fs::remove_dir_all(&dir).ok();
}

/// What the pair bench prints at tt for the nvreg8 pair, with the read
/// currents of the bitline sources as given.
fn pair_output(currents: [&str; 4]) -> String {
    format!(
        "echo 'alpha_a = 0.9196'\necho 'alpha_b = 0.9196'\n\
echo 'i_a_1 = {}'\necho 'i_b_1 = {}'\necho 'i_a_2 = {}'\necho 'i_b_2 = {}'\n\
echo 'erase_a = 1.863'\necho 'erase_b = 1.863'\necho 'vdd_now = 1.8'\n",
        currents[0], currents[1], currents[2], currents[3]
    )
}

/// A stand-in that runs only where the bench files were copied beside the deck.
fn pair_stand_in(dir: &Path, currents: [&str; 4]) -> std::path::PathBuf {
    let script = format!(
        "for f in charge_model.inc charge_alpha.ctl charge_start.ctl; do [ -f \"$f\" ] || exit 1; done\n\
grep -q '^pair check' \"$2\" || exit 1\n{}",
        pair_output(currents)
    );
    stand_in_ngspice(dir, &script)
}

#[test]
fn pair_check_finds_its_benches_from_any_folder() {
    let dir = scratch("pair_benches");
    sized(&dir, "1.8");
    std::fs::write(dir.join("nvpair.spice"), ".subckt nvpair\n.ends\n").unwrap();
    let bin = pair_stand_in(&dir, ["-8.245e-06", "-6.502e-06", "-6.502e-06", "-8.245e-06"]);
    let (ok, stdout, stderr) = libcage_with(&["pair-check", "design", "nvpair.spice"], &bin, &dir);
    assert!(ok, "{}", stderr);
    assert!(stdout.contains("least uA"), "{}", stdout);
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn pair_check_refuses_a_reversed_read() {
    let dir = scratch("pair_reversed");
    sized(&dir, "1.8");
    std::fs::write(dir.join("nvpair.spice"), ".subckt nvpair\n.ends\n").unwrap();
    let bin = pair_stand_in(&dir, ["1.28e-06", "3.65e-07", "3.65e-07", "1.28e-06"]);
    let (ok, _, stderr) = libcage_with(&["pair-check", "design", "nvpair.spice"], &bin, &dir);
    assert!(!ok);
    assert!(stderr.contains("not from the bitline into the cell"), "{}", stderr);
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn pair_check_refuses_nan_before_simulating() {
    let dir = scratch("pair_nan");
    sized(&dir, "1.8");
    let design = dir.join("design");
    let text = std::fs::read_to_string(design.join("design.toml")).unwrap();
    let at = text.find("alpha_predicted = ").unwrap();
    let end = at + text[at..].find('\n').unwrap();
    std::fs::write(design.join("design.toml"), format!("{}alpha_predicted = nan{}", &text[..at], &text[end..])).unwrap();
    std::fs::write(dir.join("nvpair.spice"), ".subckt nvpair\n.ends\n").unwrap();
    let bin = stand_in_ngspice(&dir, "touch \"$(dirname \"$0\")/called\"\n");
    let (ok, _, stderr) = libcage_with(&["pair-check", "design", "nvpair.spice"], &bin, &dir);
    assert!(!ok);
    assert_eq!(stderr.lines().count(), 1, "{}", stderr);
    assert!(stderr.contains("alpha_predicted"), "{}", stderr);
    assert!(!bin.join("called").exists(), "ngspice ran");
    assert!(!design.join("pair").exists(), "pair/ written");
    std::fs::remove_dir_all(&dir).ok();
}

/// A stand-in `signoff` that prints `lines`, writes `report` as the report and
/// exits with `code`.
fn stand_in_signoff(dir: &std::path::Path, lines: &str, report: &str, code: i32) -> std::path::PathBuf {
    let body = format!(
        "mkdir -p build/signoff/nvreg8\ncat > build/signoff/nvreg8/report.json <<'JSON'\n{}\nJSON\nprintf '%s\\n' {}\nexit {}\n",
        report, lines, code
    );
    common::stand_in_program(dir, "signoff", &body)
}

#[test]
fn check_passes_output_and_verdict_through() {
    let dir = scratch("check");
    let root = dir.join("root");
    let design = dir.join("design");
    std::fs::create_dir_all(&root).unwrap();
    std::fs::create_dir_all(&design).unwrap();
    std::fs::write(design.join("design.toml"), "[ficc]\nc_predicted_ff = 26.74\n[offset]\nsigma_mv = 17.06\n[delay]\nt_restore_ns = 5.6\n").unwrap();
    let report = r#"{"checks": {"spec": {"figures": {"spec.pred_c": {"value": 0.965}, "spec.pred_offset": {"value": 1.074}, "spec.pred_delay": {"value": 1.1}}}}}"#;
    for (code, verdict) in [(0, "SIGNOFF OPEN nvreg8"), (1, "SIGNOFF FAIL nvreg8")] {
        let bin = stand_in_signoff(&dir, &format!("'PASS  drc' '{}'", verdict), report, code);
        let out = std::process::Command::new(env!("CARGO_BIN_EXE_libcage"))
            .args(["check", design.to_str().unwrap()])
            .env("PATH", format!("{}:{}", bin.display(), std::env::var("PATH").unwrap()))
            .env("LIBCAGE_ROOT", &root)
            .output()
            .unwrap();
        let stdout = String::from_utf8_lossy(&out.stdout);
        assert_eq!(out.status.code(), Some(code), "{}", stdout);
        assert!(stdout.contains("PASS  drc"));
        assert!(stdout.contains("6.160 ns"), "{}", stdout);
        assert_eq!(stdout.lines().last(), Some(verdict));
    }
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn check_without_a_report_fails() {
    let dir = scratch("check_missing");
    let design = dir.join("design");
    std::fs::create_dir_all(&design).unwrap();
    std::fs::write(design.join("design.toml"), "[ficc]\nc_predicted_ff = 26.74\n").unwrap();
    let bin = dir.join("bin");
    let program = common::stand_in_program(&dir, "signoff", "echo 'SIGNOFF PASS nvreg8'\nexit 0\n");
    assert_eq!(program, bin);
    let out = std::process::Command::new(env!("CARGO_BIN_EXE_libcage"))
        .args(["check", design.to_str().unwrap()])
        .env("PATH", format!("{}:{}", bin.display(), std::env::var("PATH").unwrap()))
        .env("LIBCAGE_ROOT", dir.join("empty"))
        .output()
        .unwrap();
    assert!(!out.status.success());
    assert_eq!(String::from_utf8_lossy(&out.stderr).lines().count(), 1);
    std::fs::remove_dir_all(&dir).ok();
}
