// ------------------------------------------------------------------------------
// main.rs : libcage command line
// ------------------------------------------------------------------------------

use std::process::ExitCode;

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match libcage::cmd::run(&args) {
        Ok(text) => {
            print!("{}", text);
            ExitCode::SUCCESS
        }
        Err(reason) => {
            eprintln!("libcage: {}", reason.lines().next().unwrap_or("failed"));
            ExitCode::FAILURE
        }
    }
}
