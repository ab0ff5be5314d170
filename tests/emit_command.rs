// ------------------------------------------------------------------------------
// emit_command.rs : libcage emit on absurd design values
// ------------------------------------------------------------------------------

mod common;

use common::{libcage, scratch};

/// A folder holding the design.toml that size writes for the register.
fn sized(name: &str) -> std::path::PathBuf {
    let dir = scratch(&format!("emit_{}", name));
    let out = dir.to_str().unwrap().to_string();
    let (ok, _, stderr) = libcage(&["size", "--bits", "8", "--dvth", "0.1", "--vdd", "1.8", "--vcg-read", "1.4", "--out", &out]);
    assert!(ok, "{}", stderr);
    dir
}

fn views(dir: &std::path::Path) -> usize {
    std::fs::read_dir(dir)
        .unwrap()
        .filter(|e| {
            let name = e.as_ref().unwrap().file_name().to_string_lossy().to_string();
            name.ends_with(".gds") || name.ends_with(".spice") || name.ends_with(".lef")
        })
        .count()
}

/// Replaces one line of design.toml and expects emit to refuse it, writing nothing.
fn refused(name: &str, line_start: &str, line: &str, word: &str) {
    refused_in(name, "", line_start, line, word)
}

/// As `refused`, for the first matching line after the `[section]` heading.
fn refused_in(name: &str, section: &str, line_start: &str, line: &str, word: &str) {
    let dir = sized(name);
    let path = dir.join("design.toml");
    let text = std::fs::read_to_string(&path).unwrap();
    let mut done = false;
    let mut inside = section.is_empty();
    let heading = format!("[{}]", section);
    let changed: Vec<String> = text
        .lines()
        .map(|l| {
            if l.trim() == heading {
                inside = true;
            }
            if !done && inside && l.starts_with(line_start) {
                done = true;
                line.to_string()
            } else {
                l.to_string()
            }
        })
        .collect();
    assert!(done, "no line starts with {}", line_start);
    std::fs::write(&path, changed.join("\n")).unwrap();
    let (ok, stdout, stderr) = libcage(&["emit", "--views", "spice,gds,lef", dir.to_str().unwrap()]);
    assert!(!ok, "{} accepted", line);
    assert!(stdout.is_empty());
    assert_eq!(stderr.lines().count(), 1, "{}", stderr);
    assert!(stderr.contains(word), "'{}' not in {}", word, stderr);
    assert_eq!(views(&dir), 0, "{} wrote views", line);
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn good_design_is_written() {
    let dir = sized("good");
    let (ok, stdout, stderr) = libcage(&["emit", "--views", "spice", dir.to_str().unwrap()]);
    assert!(ok, "{}", stderr);
    assert!(views(&dir) > 0);

    // The slice's area is its two parts' stacked at one pitch
    let area = |name: &str| -> (f64, f64) {
        let line = stdout.lines().find(|l| l.trim_start().starts_with(name)).unwrap_or_else(|| panic!("no {} area", name));
        let f: Vec<f64> = line.split_whitespace().filter_map(|t| t.parse().ok()).collect();
        (f[0], f[1])
    };
    let (pair, sense, slice) = (area("nvpair"), area("nvsense"), area("nvslice"));
    assert_eq!(pair.0, slice.0);
    assert_eq!(sense.0, slice.0);
    assert!((pair.1 + sense.1 - slice.1).abs() < 0.011, "{:?} {:?} {:?}", pair, sense, slice);

    // The register: the control block, the replica and eight slices in a row
    let (control, replica, register) = (area("nvctrl"), area("nvreplica"), area("nvreg8"));
    assert_eq!(replica, slice);
    assert!((control.0 + 9.0 * slice.0 - register.0).abs() < 0.011, "{:?} {:?} {:?}", control, slice, register);
    assert_eq!(register.1, slice.1);
    assert!(control.1 <= slice.1);
    let per_bit = stdout.lines().find(|l| l.trim_start().starts_with("per bit")).expect("area per bit of the register");
    let value: f64 = per_bit.split_whitespace().find_map(|t| t.parse().ok()).unwrap();
    assert!((value - register.0 * register.1 / 8.0).abs() < 0.1, "{}", per_bit);
    for name in ["nvctrl", "nvreplica", "nvreg8"] {
        assert!(dir.join(format!("{}.spice", name)).exists(), "no {}.spice", name);
    }
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn target_not_a_number() {
    refused("nan", "c_target_ff", "c_target_ff    = nan", "c_target_ff");
}

#[test]
fn target_negative_and_huge() {
    refused("negative_c", "c_target_ff", "c_target_ff    = -26.55", "c_target_ff");
    refused("huge_c", "c_target_ff", "c_target_ff    = 1e6", "c_target_ff");
}

#[test]
fn read_gate_length_huge_and_negative() {
    for (name, value) in [("huge_l", "1e9"), ("long_l", "1e4"), ("negative_l", "-0.5")] {
        let dir = sized(name);
        let path = dir.join("design.toml");
        let text = std::fs::read_to_string(&path).unwrap();
        let role = text.find("\"read gate\"").expect("a read gate entry");
        let at = role + text[role..].find("l_um").expect("its l_um");
        let end = at + text[at..].find('\n').unwrap();
        let changed = format!("{}l_um = {}{}", &text[..at], value, &text[end..]);
        std::fs::write(&path, changed).unwrap();
        let (ok, stdout, stderr) = libcage(&["emit", "--views", "spice,gds,lef", dir.to_str().unwrap()]);
        assert!(!ok, "l_um {} accepted", value);
        assert!(stdout.is_empty());
        assert!(stderr.contains("l_um"), "{}", stderr);
        assert_eq!(views(&dir), 0);
        std::fs::remove_dir_all(&dir).ok();
    }
}

#[test]
fn sense_pair_written_at_its_sized_width() {
    let dir = sized("sense_width");
    let design: toml::Value = std::fs::read_to_string(dir.join("design.toml")).unwrap().parse().unwrap();
    let w = design["sense"]["input_w_um"].as_float().unwrap();
    let (ok, _, stderr) = libcage(&["emit", "--views", "spice", dir.to_str().unwrap()]);
    assert!(ok, "{}", stderr);
    for cell in ["nvsense", "nvslice"] {
        let spice = std::fs::read_to_string(dir.join(format!("{}.spice", cell))).unwrap();
        for device in ["XMIA SX RBL ST", "XMIB SY RBL_B ST"] {
            let line = format!("{} VSS sky130_fd_pr__nfet_01v8 w={} l=0.5", device, w);
            assert!(spice.contains(&line), "{} not in {}", line, cell);
        }
    }
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn predictions_are_written_for_the_benches() {
    let dir = sized("offset");
    let design: toml::Value = std::fs::read_to_string(dir.join("design.toml")).unwrap().parse().unwrap();
    let sigma = design["offset"]["sigma_mv"].as_float().expect("offset.sigma_mv");
    let (ok, _, stderr) = libcage(&["emit", "--views", "spice", dir.to_str().unwrap()]);
    assert!(ok, "{}", stderr);
    let include = std::fs::read_to_string(dir.join("predicted.inc")).unwrap();
    assert!(include.starts_with("* predicted.inc : generated by libcage emit"));
    let line = include.lines().find(|l| l.starts_with(".param sigma_offset_mv = ")).expect("the sigma line");
    let written: f64 = line.rsplit(' ').next().unwrap().parse().unwrap();
    assert!((written - sigma).abs() < 1e-3, "{} against {}", written, sigma);
    let delay = design["delay"]["t_restore_ns"].as_float().expect("delay.t_restore_ns");
    let line = include.lines().find(|l| l.starts_with(".param t_restore_pred_ns = ")).expect("the delay line");
    let written: f64 = line.rsplit(' ').next().unwrap().parse().unwrap();
    assert!((written - delay).abs() < 1e-3, "{} against {}", written, delay);
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn restore_delay_missing() {
    refused_in("delay_missing", "delay", "t_restore_ns", "t_restore_other = 6.0", "delay.t_restore_ns");
    refused_in("delay_negative", "delay", "t_restore_ns", "t_restore_ns = -6.0", "delay.t_restore_ns");
}

#[test]
fn sense_pair_off_the_characterised_sizes() {
    refused("sense_w", "input_w_um", "input_w_um   = 0.56", "sense input");
    refused("sense_l", "input_l_um", "input_l_um   = 0.15", "sense input");
    refused("sense_w_text", "input_w_um", "input_w_um   = \"wide\"", "sense.input_w_um");
}

#[test]
fn offset_sigma_missing_zero_and_at_the_step() {
    refused_in("sigma_missing", "offset", "sigma_mv", "# no sigma", "offset.sigma_mv");
    refused_in("sigma_zero", "offset", "sigma_mv", "sigma_mv = 0.0", "offset.sigma_mv");
    refused_in("sigma_step", "offset", "sigma_mv", "sigma_mv = 100.0", "offset.sigma_mv");
}

#[test]
fn schematics_only_with_the_spice_view() {
    let dir = sized("gds_only");
    let (ok, _, stderr) = libcage(&["emit", "--views", "gds", dir.to_str().unwrap()]);
    assert!(ok, "{}", stderr);
    for cell in ["nvctrl", "nvreplica", "nvreg8", "nvslice"] {
        assert!(dir.join(format!("{}.gds", cell)).exists(), "{}", cell);
        assert!(!dir.join(format!("{}.spice", cell)).exists(), "{}", cell);
    }
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn verilog_view_writes_the_committed_model() {
    let dir = sized("verilog");
    let (ok, stdout, stderr) = libcage(&["emit", "--views", "spice,verilog", dir.to_str().unwrap()]);
    assert!(ok, "{}", stderr);
    assert!(stdout.contains("nvreg8.v"), "{}", stdout);
    let written = std::fs::read_to_string(dir.join("nvreg8.v")).unwrap();
    let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
    let committed = std::fs::read_to_string(root.join("tests/verilog/nvreg8.v")).unwrap();
    assert_eq!(written, committed);
    std::fs::remove_dir_all(&dir).ok();
}

#[test]
fn no_verilog_without_its_view() {
    let dir = sized("no_verilog");
    let (ok, _, stderr) = libcage(&["emit", "--views", "spice", dir.to_str().unwrap()]);
    assert!(ok, "{}", stderr);
    assert!(!dir.join("nvreg8.v").exists());
    std::fs::remove_dir_all(&dir).ok();
}
