// ------------------------------------------------------------------------------
// cmd/mod.rs : command line, dispatch and usage errors
// ------------------------------------------------------------------------------

pub mod cagecheck;
pub mod cap;
pub mod check;
pub mod compare;
pub mod emit;
pub mod leakcheck;
pub mod ngspice;
pub mod paircheck;
pub mod size;

use std::error::Error as _;

use clap::error::{ContextKind, ContextValue, ErrorKind};
use clap::{CommandFactory, Parser, Subcommand};

/// Exit code of a usage error, clap's own.
pub const USAGE_EXIT: u8 = 2;

const TOOL_HELP: &str = "\
Exit codes:
  0  the command did its work, or its check passed
  1  a check failed, the input was refused before anything was written, or a tool
     or a write failed
  2  usage error: unknown command or option, missing, repeated or unreadable argument

Bad input ends the command with a one-line reason on standard error, and nothing is written.
'libcage help CMD' names the inputs, outputs and exit codes of each command.";

#[derive(Debug, Parser)]
#[command(
    name = "libcage",
    version,
    about = "Sizes, writes out and checks a FiCC nonvolatile shadow register on SKY130",
    subcommand_required = true,
    after_help = TOOL_HELP
)]
pub struct Cli {
    #[command(subcommand)]
    pub command: Command,
}

#[derive(Debug, Subcommand)]
pub enum Command {
    /// Size the register and write design.toml
    #[command(after_help = size::HELP)]
    Size(size::Args),

    /// Write the views of a sized design
    #[command(after_help = emit::HELP)]
    Emit(emit::Args),

    /// Choose the FiCC geometry for a target capacitance
    #[command(after_help = cap::HELP)]
    Cap(cap::Args),

    /// Check that the cage around every floating gate of a GDS cell is closed
    #[command(after_help = cagecheck::HELP)]
    CageCheck(cagecheck::Args),

    /// Compare extracted capacitance with the predictions
    #[command(after_help = compare::help())]
    Compare(compare::Args),

    /// Compare the idle leakage of design.toml with ngspice
    #[command(after_help = leakcheck::help())]
    LeakCheck(leakcheck::Args),

    /// Simulate the extracted nvpair at three corners and judge alpha, read and erase
    #[command(after_help = paircheck::help())]
    PairCheck(paircheck::Args),

    /// Run signoff whole and set the predictions against its figures
    #[command(after_help = check::HELP)]
    Check(check::Args),
}

/// Runs one command and returns what it prints with its exit code. Nothing is
/// written on error.
pub fn run(command: Command) -> Result<(String, u8), String> {
    let text = match command {
        Command::Size(args) => size::run(&args)?,
        Command::Emit(args) => emit::run(&args)?,
        Command::Cap(args) => cap::run(&args)?,
        Command::CageCheck(args) => cagecheck::run(&args)?,
        Command::Compare(args) => compare::run(&args)?,
        Command::LeakCheck(args) => leakcheck::run(&args)?,
        Command::PairCheck(args) => paircheck::run(&args)?,

        // signoff's own exit code goes out whatever its verdict
        Command::Check(args) => {
            let (text, code) = check::run(&args)?;
            return Ok((text, code.clamp(0, 255) as u8));
        }
    };
    Ok((text, 0))
}

// ------------------------------------------------------------------------------
// Usage errors
// ------------------------------------------------------------------------------

fn context(error: &clap::Error, kind: ContextKind) -> Option<String> {
    match error.get(kind)? {
        ContextValue::String(text) => Some(text.clone()),
        ContextValue::Strings(list) => Some(list.join(", ")),
        _ => None,
    }
}

/// The option's name without its value, `--kit` of `--kit <KIT>`.
fn option_name(text: &str) -> &str {
    text.split_whitespace().next().unwrap_or(text)
}

fn command_names() -> String {
    let mut names: Vec<String> = Cli::command().get_subcommands().map(|c| c.get_name().to_string()).collect();
    names.push("help".to_string());
    names.join(", ")
}

/// The reason for a usage error on one line, with the command's usage after it.
pub fn usage_reason(error: &clap::Error) -> String {
    let rendered = error.render().to_string();
    let first_line = rendered
        .lines()
        .next()
        .map(|line| line.trim_start_matches("error: ").to_string())
        .unwrap_or_else(|| "bad command line".to_string());
    let argument = context(error, ContextKind::InvalidArg);
    let value = context(error, ContextKind::InvalidValue);

    let mut reason = match (error.kind(), argument.as_deref()) {
        (ErrorKind::UnknownArgument, Some(arg)) if arg.starts_with('-') => format!("unknown option '{}'", arg),
        (ErrorKind::UnknownArgument, Some(arg)) => format!("unexpected argument '{}'", arg),
        (ErrorKind::InvalidSubcommand, _) => format!(
            "unknown command '{}': give one of {}",
            context(error, ContextKind::InvalidSubcommand).unwrap_or_default(),
            command_names()
        ),
        (ErrorKind::MissingRequiredArgument, Some(args)) if args.contains(", ") => format!("{} are required", args),
        (ErrorKind::MissingRequiredArgument, Some(arg)) => format!("{} is required", arg),
        (ErrorKind::InvalidValue, Some(arg)) if value.as_deref().unwrap_or("").is_empty() => {
            format!("option '{}' needs a value", option_name(arg))
        }
        (ErrorKind::InvalidValue, Some(arg)) => format!(
            "'{}' is not a value of {}: give one of {}",
            value.unwrap_or_default(),
            option_name(arg),
            context(error, ContextKind::ValidValue).unwrap_or_default()
        ),
        (ErrorKind::ValueValidation, Some(arg)) => match error.source() {
            Some(source) => format!("{}: {}", option_name(arg), source),
            None => first_line,
        },
        (ErrorKind::ArgumentConflict, Some(arg)) => match context(error, ContextKind::PriorArg) {
            Some(prior) if prior == arg => format!("option '{}' given twice", option_name(arg)),
            Some(prior) => format!("'{}' can not be given with '{}'", option_name(arg), option_name(&prior)),
            None => first_line,
        },
        (ErrorKind::MissingSubcommand | ErrorKind::DisplayHelpOnMissingArgumentOrSubcommand, _) => {
            format!("no command given: give one of {}", command_names())
        }
        _ => first_line,
    };

    for kind in [ContextKind::SuggestedArg, ContextKind::SuggestedSubcommand] {
        if let Some(suggested) = context(error, kind) {
            reason += &format!(" (did you mean '{}'?)", suggested);
        }
    }
    if let Some(usage) = rendered.lines().find_map(|line| line.strip_prefix("Usage: ")) {
        reason += &format!("; usage: {}", usage.trim());
    }
    reason.replace('\n', " ")
}

// ------------------------------------------------------------------------------
// Value parsers
// ------------------------------------------------------------------------------

/// Reads a capacitance such as 30f, 30fF, 0.03pF or 3e-14F, in farads.
pub fn parse_capacitance(text: &str) -> Result<f64, String> {
    let t = text.trim();
    let body = t.strip_suffix('F').unwrap_or(t);
    let (number, scale) = match body.chars().last() {
        Some('a') => (&body[..body.len() - 1], 1e-18),
        Some('f') => (&body[..body.len() - 1], 1e-15),
        Some('p') => (&body[..body.len() - 1], 1e-12),
        Some('n') => (&body[..body.len() - 1], 1e-9),
        Some('u') => (&body[..body.len() - 1], 1e-6),
        _ if t.ends_with('F') => (body, 1.0),
        _ => return Err(format!("'{}' is not a capacitance: give a unit, as in 30f or 30fF", text)),
    };
    let value: f64 = number
        .parse()
        .map_err(|_| format!("'{}' is not a capacitance", text))?;
    if !value.is_finite() {
        return Err(format!("'{}' is not a capacitance", text));
    }
    if value <= 0.0 {
        return Err(format!("'{}' must be above zero", text));
    }
    Ok(value * scale)
}

/// Reads a voltage in V, with or without its unit.
pub fn parse_volts(text: &str) -> Result<f64, String> {
    text.trim_end_matches('V')
        .parse::<f64>()
        .ok()
        .filter(|v| v.is_finite())
        .ok_or_else(|| format!("'{}' is not a number", text))
}

/// Reads a count.
pub fn parse_whole(text: &str) -> Result<usize, String> {
    text.parse().map_err(|_| format!("'{}' is not a whole number", text))
}

#[cfg(test)]
mod tests {
    use super::*;
    use emit::View;

    fn parse(args: &[&str]) -> Result<Cli, clap::Error> {
        Cli::try_parse_from(std::iter::once("libcage").chain(args.iter().copied()))
    }

    fn reason(args: &[&str]) -> String {
        let error = parse(args).expect_err("refused");
        let reason = usage_reason(&error);
        assert_eq!(reason.lines().count(), 1, "{}", reason);
        reason
    }

    #[test]
    fn capacitance_forms() {
        assert!((parse_capacitance("30f").unwrap() - 30e-15).abs() < 1e-24);
        assert!((parse_capacitance("30fF").unwrap() - 30e-15).abs() < 1e-24);
        assert!((parse_capacitance("0.03p").unwrap() - 30e-15).abs() < 1e-24);
        assert!((parse_capacitance("3e-14F").unwrap() - 30e-15).abs() < 1e-24);
        assert!(parse_capacitance("30").is_err());
        assert!(parse_capacitance("30V").is_err());
        assert!(parse_capacitance("0f").is_err());
        assert!(parse_capacitance("-5f").is_err());
        assert!(parse_capacitance("xf").is_err());
        assert!(parse_capacitance("inff").is_err());
    }

    #[test]
    fn volts_and_counts() {
        assert_eq!(parse_volts("1.8").unwrap(), 1.8);
        assert_eq!(parse_volts("1.8V").unwrap(), 1.8);
        assert_eq!(parse_volts("-0.1").unwrap(), -0.1);
        for bad in ["", "V", "one", "nan", "inf", "1.8 V"] {
            assert!(parse_volts(bad).is_err(), "{}", bad);
        }
        assert_eq!(parse_whole("8").unwrap(), 8);
        for bad in ["8.5", "-8", "", "eight"] {
            assert!(parse_whole(bad).is_err(), "{}", bad);
        }
    }

    #[test]
    fn every_command_parses() {
        let good: [&[&str]; 11] = [
            &["size", "--bits", "8", "--dvth", "0.1", "--vdd", "1.8", "--vcg-read", "1.4", "--out", "d"],
            &["emit", "--views", "spice,gds,lef", "d"],
            &["emit", "d"],
            &["cap", "--target", "30f", "--kit", "sky130A"],
            &["cage-check", "f.gds", "ficc"],
            &["compare", "--pred", "p", "--extracted", "d"],
            &["compare", "--pairs", "n.spice"],
            &["compare", "--bitlines", "n.spice", "--pred", "p"],
            &["leak-check", "d"],
            &["pair-check", "d", "n.spice"],
            &["check", "d"],
        ];
        for args in good {
            assert!(parse(args).is_ok(), "{:?}", args);
        }
    }

    #[test]
    fn usage_errors_on_one_line() {
        assert!(reason(&[]).starts_with("no command given"));
        assert!(reason(&["nosuch"]).starts_with("unknown command 'nosuch'"));
        assert!(reason(&["cap", "--target", "30f", "--kit"]).starts_with("option '--kit' needs a value"));
        assert!(reason(&["cap", "--target", "30f", "--kit", "sky130A", "--colour", "red"]).starts_with("unknown option '--colour'"));
        assert!(reason(&["cap", "--kit", "sky130A"]).contains("--target"));
        assert!(reason(&["cap", "--target", "30f", "--kit", "sky130A", "extra"]).starts_with("unexpected argument 'extra'"));
        assert!(reason(&["cap", "--target", "30f", "--kit", "a", "--kit", "b"]).starts_with("option '--kit' given twice"));
        assert!(reason(&["cap", "--target", "0f", "--kit", "sky130A"]).starts_with("--target: '0f' must be above zero"));
        assert!(reason(&["size", "--bits", "8.5"]).starts_with("--bits: '8.5' is not a whole number"));
        assert!(reason(&["leak-check"]).contains("<DIR> is required; usage: libcage leak-check <DIR>"));
        assert!(reason(&["pair-check", "d"]).contains("<EXTRACTED.spice> is required"));
        assert!(reason(&["emit", "--views", "spice,oas", "d"]).contains("unknown view 'oas'"));
    }

    #[test]
    fn views_by_default_and_in_order() {
        let views = |args: &[&str]| match parse(args).unwrap().command {
            Command::Emit(emit) => emit.views,
            _ => panic!("not emit"),
        };
        assert_eq!(views(&["emit", "d"]), [View::Spice, View::Gds, View::Lef]);
        assert_eq!(views(&["emit", "--views", "lef,spice", "d"]), [View::Lef, View::Spice]);
        assert_eq!(views(&["emit", "--views", "spice,gds,lef,verilog,datasheet", "--run", "r", "d"]), View::ALL);
        assert!(reason(&["emit", "--views", "spice,datasheet", "d"]).starts_with("--run <RUNDIR> is required"));
        assert!(reason(&["emit", "--views", "spice", "--views", "gds", "d"]).starts_with("option '--views' given twice"));
        assert!(reason(&["emit", "--views", "", "d"]).contains("unknown view ''"));
    }

    #[test]
    fn negative_values_reach_their_check() {
        let Command::Size(args) = parse(&["size", "--bits", "8", "--dvth", "-0.1", "--vdd", "1.8", "--vcg-read", "1.4", "--out", "d"]).unwrap().command else {
            panic!("not size");
        };
        assert_eq!(args.dvth, -0.1);
        assert!(reason(&["cap", "--target", "-3f", "--kit", "sky130A"]).contains("above zero"));
    }
}
