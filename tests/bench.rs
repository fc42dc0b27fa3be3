// Benchmark scripts

use std::path::Path;
use std::process::Command;

#[test]
fn peak_memory_measures_a_job_of_known_size_and_refuses_broken_runs() {
    let script = Path::new(env!("CARGO_MANIFEST_DIR")).join("bench/peak_memory.py");
    eprintln!("running {} --self-test", script.display());
    let output = Command::new("python3").arg(&script).arg("--self-test").output().expect("cannot start python3");
    let printed = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    eprintln!("{printed}");
    assert!(output.status.success(), "the self-test failed with {}", output.status);
    assert!(printed.contains("self-test passed"), "{printed}");
}
