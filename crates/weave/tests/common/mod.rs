//! Helpers that the reader and hierarchy tests share.

use std::path::{Path, PathBuf};

/// An empty scratch folder of the test binary, named after its tag and the process.
pub fn scratch(tag: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("weave-{}-{}", tag, std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    folder
}

/// The build of `placement` into `folder` must fail in `file` at `line` in `entry` with `words`, and leave
/// nothing behind.
pub fn refused_at(placement: &Path, folder: &Path, file: &Path, line: usize, entry: &str, words: &str) {
    let case = placement.display();
    let error = weave::build(placement, folder).expect_err(&case.to_string()).to_string();
    let expected = format!("{}:{}: {}: ", file.display(), line, entry);
    assert!(error.starts_with(&expected), "{}: got '{}', expected it to start with '{}'", case, error, expected);
    assert!(error.contains(words), "{}: '{}' lacks '{}'", case, error, words);
    assert!(!folder.exists() || std::fs::read_dir(folder).unwrap().next().is_none(), "{}: files were written", case);
}
