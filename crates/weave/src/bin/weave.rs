use std::path::PathBuf;
use std::process::ExitCode;

const USAGE: &str = "usage: weave build PLACEMENT --out FOLDER";

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let (placement, folder) = match args.as_slice() {
        [command, placement, flag, folder] if command == "build" && flag == "--out" => (PathBuf::from(placement), PathBuf::from(folder)),
        _ => {
            eprintln!("{}", USAGE);
            return ExitCode::from(2);
        }
    };
    match weave::build(&placement, &folder) {
        Ok(cell) => {
            println!("weave: {} built into {}", cell.name, folder.display());
            ExitCode::SUCCESS
        }
        Err(error) => {
            eprintln!("weave: {}", error);
            ExitCode::FAILURE
        }
    }
}
