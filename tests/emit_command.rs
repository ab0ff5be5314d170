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
    let dir = sized(name);
    let path = dir.join("design.toml");
    let text = std::fs::read_to_string(&path).unwrap();
    let mut done = false;
    let changed: Vec<String> = text
        .lines()
        .map(|l| {
            if !done && l.starts_with(line_start) {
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
    let (ok, _, stderr) = libcage(&["emit", "--views", "spice", dir.to_str().unwrap()]);
    assert!(ok, "{}", stderr);
    assert!(views(&dir) > 0);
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
