// prong spef on a five-stage chain

use anyhow::{Context, Result, bail};
use prong::noise::circuit::read_layer_rc;
use prong::spef::{Direction, read_spef};
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn cases() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/spef")
}

/// A clean output folder of the test's own.
fn output_dir(test: &str) -> Result<PathBuf> {
    let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/test-runs/spef").join(test);
    if folder.exists() {
        std::fs::remove_dir_all(&folder)?;
    }
    Ok(folder)
}

/// `$FLOW_HOME`, after checking that the kit is set up too.
fn flow_home() -> Result<PathBuf> {
    for variable in ["PDK_ROOT", "FLOW_HOME"] {
        match std::env::var_os(variable) {
            Some(value) if !value.is_empty() => {}
            _ => bail!("${variable} is not set; this test runs prong spef on the kit's netlists and the platform's setRC.tcl"),
        }
    }
    Ok(PathBuf::from(std::env::var_os("FLOW_HOME").context("$FLOW_HOME is not set")?))
}

fn prong_spef(verilog: &str, wires: &str, output: &Path) -> Result<Output> {
    let mut command = Command::new(env!("CARGO_BIN_EXE_prong"));
    command.arg("spef").arg("--verilog").arg(cases().join(verilog)).arg("--wires").arg(cases().join(wires)).arg("--output").arg(output);
    eprintln!("running prong spef on {verilog} and {wires}");
    let run = command.output().context("cannot start prong")?;
    eprintln!("{}", String::from_utf8_lossy(&run.stderr));
    Ok(run)
}

#[test]
fn the_chain_gets_each_net_from_its_length_and_layer() -> Result<()> {
    let set_rc = flow_home()?.join("platforms/asap7/setRC.tcl");
    let output = output_dir("chain")?.join("chain.spef");
    let run = prong_spef("chain.v", "chain.wires", &output)?;
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    assert_eq!(String::from_utf8_lossy(&run.stdout).trim(), output.display().to_string());
    let summary = String::from_utf8_lossy(&run.stderr);
    assert!(summary.contains("6 net(s) of chain"), "{summary}");

    // 20 um of M2 by hand: 20 x 46.2311 = 924.622 Ohm and 20 x 0.184542 = 3.69084 fF
    let spef = read_spef(&output)?;
    let n1 = spef.net("n1").context("no *D_NET n1")?;
    eprintln!("n1: total {} fF, caps {} fF, resistors {} Ohm", n1.total_ff, n1.cap_sum_ff(), n1.res_sum_ohm());
    assert!((n1.total_ff - 3.69084).abs() < 1e-6, "{}", n1.total_ff);
    assert!((n1.cap_sum_ff() - 3.69084).abs() < 1e-6, "{}", n1.cap_sum_ff());
    assert!((n1.res_sum_ohm() - 924.622).abs() < 1e-4, "{}", n1.res_sum_ohm());

    // check every net against the wire file and setRC.tcl
    let wires = [("a", 2.0, "M2"), ("n1", 20.0, "M2"), ("n2", 12.5, "M3"), ("n3", 8.0, "M2"), ("n4", 30.0, "M3"), ("y", 5.0, "M2")];
    assert_eq!(spef.nets.len(), wires.len());
    for (name, length, layer) in wires {
        let rc = read_layer_rc(&set_rc, layer)?;
        let net = spef.net(name).with_context(|| format!("no *D_NET {name}"))?;
        let (ohm, ff) = (length * rc.ohm_per_um, length * rc.ff_per_um);
        eprintln!("{name}: {length} um of {layer}, {ohm:.4} Ohm and {ff:.6} fF");
        assert!((net.total_ff - ff).abs() < 1e-6 * ff.max(1.0), "{name}: {net:?}");
        assert!((net.cap_sum_ff() - ff).abs() < 1e-6 * ff.max(1.0), "{name}: {net:?}");
        assert!((net.res_sum_ohm() - ohm).abs() < 1e-6 * ohm.max(1.0), "{name}: {net:?}");
        assert_eq!((net.caps.len(), net.resistors.len()), (4, 3), "{name}");
    }

    // check the ends of the nets
    let a = spef.net("a").context("no *D_NET a")?;
    assert!(a.connections[0].port && a.connections[0].direction == Direction::Input, "{a:?}");
    let y = spef.net("y").context("no *D_NET y")?;
    assert_eq!(y.connections[0].cell.as_deref(), Some("XOR2xp5_ASAP7_75t_L"));
    assert!(y.connections[1].port && y.connections[1].direction == Direction::Output, "{y:?}");
    assert!(spef.net("b").is_none(), "an input without a wire line has no parasitics");
    Ok(())
}

#[test]
fn a_refused_input_leaves_no_spef() -> Result<()> {
    flow_home()?;
    let folder = output_dir("refused")?;
    for (verilog, wires, expected) in [
        ("chain.v", "missing.wires", "net n3, driven by u3.Y at"),
        ("chain.v", "unknown_layer.wires", "unknown_layer.wires:4: layer M9 of net n3"),
        ("positional.v", "chain.wires", "positional.v:8: positional connection on instance u2"),
    ] {
        let output = folder.join(format!("{}.spef", wires.trim_end_matches(".wires")));
        let run = prong_spef(verilog, wires, &output)?;
        let message = String::from_utf8_lossy(&run.stderr);
        assert_eq!(run.status.code(), Some(1), "{message}");
        assert!(message.contains(expected), "expected '{expected}' in: {message}");
        assert!(run.stdout.is_empty());
        assert!(!output.exists(), "{} was written", output.display());
        assert!(!folder.exists(), "{} was made", folder.display());
    }
    Ok(())
}
