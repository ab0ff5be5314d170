// ------------------------------------------------------------------------------
// main.rs : libcage command line
// ------------------------------------------------------------------------------

use std::process::ExitCode;

use clap::error::ErrorKind;
use clap::Parser;
use libcage::cmd::{self, Cli};

fn main() -> ExitCode {
    let cli = match Cli::try_parse() {
        Ok(cli) => cli,
        Err(error) if matches!(error.kind(), ErrorKind::DisplayHelp | ErrorKind::DisplayVersion) => {
            error.print().ok();
            return ExitCode::SUCCESS;
        }
        Err(error) => {
            eprintln!("libcage: {}", cmd::usage_reason(&error));
            return ExitCode::from(cmd::USAGE_EXIT);
        }
    };
    match cmd::run(cli.command) {
        Ok((text, code)) => {
            print!("{}", text);
            ExitCode::from(code)
        }
        Err(reason) => {
            eprintln!("libcage: {}", reason.lines().next().unwrap_or("failed"));
            ExitCode::FAILURE
        }
    }
}
