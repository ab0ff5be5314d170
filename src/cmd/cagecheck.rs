// ------------------------------------------------------------------------------
// cmd/cagecheck.rs : libcage cage-check, cages of a written GDS cell
// ------------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use crate::kit;

pub const HELP: &str = "\
Inputs:
  FILE.gds  a GDS written by emit or cap, read on the sky130A layer map
  CELL      the cell to check; without it the file must hold exactly one cell

Outputs:
  standard output  one line per floating gate: via counts, largest gaps, FG exit
  files            none

Exit codes:
  0  every cage is closed
  1  a cage is open (each fault with its place in um), or the file can't be read
  2  usage error";

#[derive(Debug, clap::Args)]
pub struct Args {
    /// GDS file to check
    #[arg(value_name = "FILE.gds")]
    pub file: PathBuf,

    /// Cell in the file
    #[arg(value_name = "CELL")]
    pub cell: Option<String>,
}

pub fn run(args: &Args) -> Result<String, String> {
    let kit = kit::by_name("sky130A")?;
    let reports = crate::ficc::check::check_gds(&kit, Path::new(&args.file), args.cell.as_deref())?;
    let mut out = String::new();
    for (name, report) in reports {
        out += &format!(
            "{}: cage closed, {} via1 and {} via2 on the ring, largest gaps {:.3} and {:.3} um, \
             FG exit {:.3} x {:.3} um\n",
            name,
            report.via1_count,
            report.via2_count,
            report.via1_gap as f64 / 1000.0,
            report.via2_gap as f64 / 1000.0,
            report.exit.width() as f64 / 1000.0,
            report.exit.height() as f64 / 1000.0
        );
    }
    Ok(out)
}
