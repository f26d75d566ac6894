pub mod cell;
pub mod gds;
pub mod geom;
pub mod lef;
pub mod netlist;
pub mod place;
pub mod prim;
pub mod tech;

use std::fmt;
use std::path::{Path, PathBuf};

pub use cell::{assemble, Cell};
use place::PlaceError;

#[derive(Debug)]
pub enum BuildError {
    Place(PlaceError),
    Write(PathBuf, String),
}

impl fmt::Display for BuildError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            BuildError::Place(error) => write!(f, "{}", error),
            BuildError::Write(path, message) => write!(f, "{}: {}", path.display(), message),
        }
    }
}

impl std::error::Error for BuildError {}

impl From<PlaceError> for BuildError {
    fn from(error: PlaceError) -> Self {
        BuildError::Place(error)
    }
}

/// Output files of a cell in a folder.
pub fn outputs(cell: &str, folder: &Path) -> [PathBuf; 3] {
    ["spice", "gds", "lef"].map(|extension| folder.join(format!("{}.{}", cell, extension)))
}

/// Read a placement file and write the cell's netlist, GDS and LEF; on any error nothing is left for the cell.
pub fn build(placement_file: &Path, folder: &Path) -> Result<Cell, BuildError> {
    let placement = place::load(placement_file)?;
    for stale in outputs(&placement.cell, folder) {
        let _ = std::fs::remove_file(stale);
    }
    let cell = assemble(&placement)?;
    let spice = netlist::write(&cell);
    let gds = gds::write(&cell).map_err(|message| BuildError::Write(folder.to_path_buf(), message))?;
    let lef = lef::write(&cell).map_err(|message| BuildError::Write(folder.to_path_buf(), message))?;
    std::fs::create_dir_all(folder).map_err(|error| BuildError::Write(folder.to_path_buf(), error.to_string()))?;
    let [spice_path, gds_path, lef_path] = outputs(&cell.name, folder);
    let written = std::fs::write(&spice_path, spice).and_then(|_| std::fs::write(&gds_path, gds)).and_then(|_| std::fs::write(&lef_path, lef));
    if let Err(error) = written {
        for path in outputs(&cell.name, folder) {
            let _ = std::fs::remove_file(path);
        }
        return Err(BuildError::Write(folder.to_path_buf(), error.to_string()));
    }
    Ok(cell)
}
