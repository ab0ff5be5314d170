// ------------------------------------------------------------------------------
// common/mod.rs : helpers shared by the command tests
// ------------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::Command;

/// A fresh path under the temporary folder, not yet created.
pub fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("libcage_{}_{}", name, std::process::id()));
    std::fs::remove_dir_all(&dir).ok();
    dir
}

/// Runs the tool and returns success, standard output and standard error.
pub fn libcage(args: &[&str]) -> (bool, String, String) {
    let out = Command::new(env!("CARGO_BIN_EXE_libcage")).args(args).output().expect("libcage runs");
    (
        out.status.success(),
        String::from_utf8_lossy(&out.stdout).to_string(),
        String::from_utf8_lossy(&out.stderr).to_string(),
    )
}

/// The command must fail with one line naming `word`, print nothing on
/// standard output, and leave `out` unwritten.
// Each test crate compiles this module alone and some use only part of it.
#[allow(dead_code)]
pub fn refused_without_writing(args: &[&str], word: &str, out: &PathBuf) {
    let (ok, stdout, stderr) = libcage(args);
    assert!(!ok, "{:?} was accepted", args);
    assert!(stdout.is_empty());
    assert_eq!(stderr.lines().count(), 1, "reason on one line: {}", stderr);
    assert!(stderr.contains(word), "'{}' not in: {}", word, stderr);
    assert!(!out.exists(), "{:?} wrote {}", args, out.display());
}

/// A folder `bin` under `dir` that holds a stand-in `ngspice` with `script`
/// as its body, to be put ahead on the PATH of a run.
#[allow(dead_code)]
pub fn stand_in_ngspice(dir: &Path, script: &str) -> PathBuf {
    stand_in_program(dir, "ngspice", script)
}

/// A folder `bin` under `dir` that holds a stand-in shell program `name`.
#[allow(dead_code)]
pub fn stand_in_program(dir: &Path, name: &str, script: &str) -> PathBuf {
    use std::os::unix::fs::PermissionsExt;
    let bin = dir.join("bin");
    std::fs::create_dir_all(&bin).unwrap();
    // Copied in by a child process, so that no write handle to the script is
    // open here while another test thread spawns a run ("text file busy").
    let text = bin.join(format!("{}.txt", name));
    let program = bin.join(name);
    std::fs::write(&text, format!("#!/bin/sh\n{}", script)).unwrap();
    assert!(Command::new("cp").arg(&text).arg(&program).status().unwrap().success());
    std::fs::set_permissions(&program, std::fs::Permissions::from_mode(0o755)).unwrap();
    bin
}

/// Runs the tool from `cwd` with `bin` ahead on the PATH.
#[allow(dead_code)]
pub fn libcage_with(args: &[&str], bin: &Path, cwd: &Path) -> (bool, String, String) {
    let path = format!("{}:{}", bin.display(), std::env::var("PATH").unwrap_or_default());
    let out = Command::new(env!("CARGO_BIN_EXE_libcage"))
        .args(args)
        .env("PATH", path)
        .current_dir(cwd)
        .output()
        .expect("libcage runs");
    (
        out.status.success(),
        String::from_utf8_lossy(&out.stdout).to_string(),
        String::from_utf8_lossy(&out.stderr).to_string(),
    )
}
