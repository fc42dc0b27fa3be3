// Helpers shared by the test files

use anyhow::Result;
use prong::config::{self, Corner};
use std::path::{Path, PathBuf};

pub fn project() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

pub fn run_dir(test: &str) -> PathBuf {
    project().join("build/test-runs").join(test)
}

/// A corner as the specification's limits file defines it.
pub fn corner(name: &str) -> Result<Corner> {
    let limits = project().join("signoff/asap7.limits.toml");
    let corners = config::read_corners(&limits)?;
    Ok(config::find_corner(&corners, name, &limits)?.clone())
}
