// ------------------------------------------------------------------------------
// main.rs : libcage command line
// ------------------------------------------------------------------------------

use std::process::ExitCode;

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    // check passes signoff's output and exit code through, whatever the verdict
    if args.first().map(|a| a.as_str()) == Some("check") {
        return match libcage::cmd::check::run(&args[1..]) {
            Ok((text, code)) => {
                print!("{}", text);
                ExitCode::from(code.clamp(0, 255) as u8)
            }
            Err(reason) => {
                eprintln!("libcage: {}", reason.lines().next().unwrap_or("failed"));
                ExitCode::FAILURE
            }
        };
    }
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
