// ------------------------------------------------------------------------------
// cmd/ngspice.rs : ngspice runs of the own checks
// ------------------------------------------------------------------------------

use std::fs::File;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::{Duration, Instant};

/// Longest one ngspice run of an own check may take. Every run of the checks
/// ends within seconds, so a run still going after five minutes has hung.
pub const TIME_LIMIT: Duration = Duration::from_secs(300);

/// The benches of the checks under the crate root, fixed when the tool is
/// built, so that a check finds them from any working folder.
pub fn benches() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("benches")
}

/// The kit's combined model library under $PDK_ROOT, as the characterisation
/// script finds it.
pub fn models() -> String {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    format!("{}/sky130A/libs.tech/combined/sky130.lib.spice", root)
}

/// Runs `ngspice -b DECK` in `dir` and returns what it printed, which is kept
/// in DECK.log. A failed start, a run past TIME_LIMIT, a non-zero exit or an
/// error line in the output is refused.
pub fn run(dir: &Path, deck: &str) -> Result<String, String> {
    run_with(Path::new("ngspice"), dir, deck, TIME_LIMIT)
}

fn run_with(program: &Path, dir: &Path, deck: &str, limit: Duration) -> Result<String, String> {
    let deck_path = dir.join(deck);
    let log_path = dir.join(format!("{}.log", deck));

    // Output goes to the log file, not a pipe, so that a talkative run never
    // blocks on a full pipe while the time limit is watched.
    let log = File::create(&log_path).map_err(|e| format!("cannot write {}: {}", log_path.display(), e))?;
    let errors = log.try_clone().map_err(|e| format!("cannot write {}: {}", log_path.display(), e))?;
    let mut child = Command::new(program)
        .arg("-b")
        .arg(deck)
        .current_dir(dir)
        .stdin(Stdio::null())
        .stdout(log)
        .stderr(errors)
        .spawn()
        .map_err(|e| format!("cannot run ngspice: {}", e))?;

    let start = Instant::now();
    let status = loop {
        match child.try_wait() {
            Ok(Some(status)) => break status,
            Ok(None) if start.elapsed() >= limit => {
                child.kill().ok();
                child.wait().ok();
                return Err(format!(
                    "ngspice on {} did not finish within {} s and was stopped",
                    deck_path.display(),
                    limit.as_secs_f64()
                ));
            }
            Ok(None) => std::thread::sleep(Duration::from_millis(20)),
            Err(e) => return Err(format!("ngspice on {}: {}", deck_path.display(), e)),
        }
    };

    let bytes = std::fs::read(&log_path).map_err(|e| format!("cannot read {}: {}", log_path.display(), e))?;
    let text = String::from_utf8_lossy(&bytes).to_string();
    if !status.success() {
        return Err(format!("ngspice on {} exited with {}", deck_path.display(), status));
    }
    if let Some(line) = text.lines().find(|l| l.trim_start().to_lowercase().starts_with("error")) {
        return Err(format!("ngspice on {}: {}", deck_path.display(), line.trim()));
    }
    Ok(text)
}

/// The values printed as `name = number`, one for each name asked for.
pub fn values(text: &str, names: &[&str]) -> Result<Vec<f64>, String> {
    names
        .iter()
        .map(|name| {
            let line = text
                .lines()
                .rev()
                .find(|l| l.split_once('=').map(|(n, _)| n.trim() == *name).unwrap_or(false))
                .ok_or_else(|| format!("ngspice printed no {}", name))?;
            let value = line.split_once('=').unwrap().1.trim();
            value
                .parse::<f64>()
                .ok()
                .filter(|v| v.is_finite())
                .ok_or_else(|| format!("ngspice printed '{}' for {}", value, name))
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_named_values() {
        let v = values("a = 1\nb = 2.5E-06\n", &["b", "a"]).unwrap();
        assert_eq!(v, vec![2.5e-6, 1.0]);
    }

    /// A stand-in for ngspice in a fresh folder, with the deck it is given.
    fn stand_in(name: &str, script: &str) -> PathBuf {
        use std::os::unix::fs::PermissionsExt;
        let dir = std::env::temp_dir().join(format!("libcage_ngspice_{}_{}", name, std::process::id()));
        std::fs::remove_dir_all(&dir).ok();
        std::fs::create_dir_all(&dir).unwrap();
        // The script is copied in by a child process so that no write handle to it
        // is ever open here: a run spawned by another test thread in that moment
        // would inherit it, and executing the script then fails with "text file busy".
        let text = dir.join("ngspice.txt");
        let program = dir.join("ngspice");
        std::fs::write(&text, script).unwrap();
        assert!(std::process::Command::new("cp").arg(&text).arg(&program).status().unwrap().success());
        std::fs::set_permissions(&program, std::fs::Permissions::from_mode(0o755)).unwrap();
        std::fs::write(dir.join("run.sp"), "title\n.end\n").unwrap();
        dir
    }

    #[test]
    fn a_hung_run_fails() {
        let dir = stand_in("hung", "#!/bin/sh\nexec sleep 30\n");
        let start = Instant::now();
        let reason = run_with(&dir.join("ngspice"), &dir, "run.sp", Duration::from_millis(300)).unwrap_err();
        assert!(reason.contains("did not finish within 0.3 s"), "{}", reason);
        assert!(start.elapsed() < Duration::from_secs(10));
        std::fs::remove_dir_all(&dir).ok();
    }

    #[test]
    fn a_finished_run_is_read_from_its_log() {
        let dir = stand_in("done", "#!/bin/sh\necho 'a = 1'\necho 'b = 2' >&2\n");
        let text = run_with(&dir.join("ngspice"), &dir, "run.sp", Duration::from_secs(60)).unwrap();
        assert_eq!(values(&text, &["a", "b"]).unwrap(), vec![1.0, 2.0]);
        assert!(dir.join("run.sp.log").is_file());
        std::fs::remove_dir_all(&dir).ok();
    }

    #[test]
    fn error_line_and_exit_code_fail() {
        let dir = stand_in("error", "#!/bin/sh\necho 'Error: no such vector'\n");
        assert!(run_with(&dir.join("ngspice"), &dir, "run.sp", Duration::from_secs(60)).is_err());
        std::fs::remove_dir_all(&dir).ok();
        let dir = stand_in("exit", "#!/bin/sh\necho 'a = 1'\nexit 3\n");
        assert!(run_with(&dir.join("ngspice"), &dir, "run.sp", Duration::from_secs(60)).is_err());
        std::fs::remove_dir_all(&dir).ok();
    }

    #[test]
    fn benches_from_the_crate_root() {
        assert!(benches().is_absolute());
        assert!(benches().join("pair_check.sp").is_file());
    }

    #[test]
    fn refuses_missing_and_garbled() {
        assert!(values("a = 1\n", &["a", "b"]).is_err());
        assert!(values("a = banana\n", &["a"]).is_err());
        assert!(values("a = nan\n", &["a"]).is_err());
        assert!(values("a = \n", &["a"]).is_err());
    }
}
