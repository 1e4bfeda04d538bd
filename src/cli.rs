//! The yamuk command line.

use crate::{cdl, gds, instance, lef, mag, model, rails, realise, spec, util};
use std::path::{Path, PathBuf};
use std::process::Command;

const USAGE: &str = "usage:
  yamuk build CELL.toml [--out DIR] [--rlimit N]   spec to CDL, model, z3, GDS, .mag and LEF
  yamuk draw CELL.toml [--out DIR]                 draw again from the last z3 result
  yamuk model CELL.toml --out FILE [--placement] [--no-symmetry] [--no-ranks]
                                                   the SMT-LIB2 model alone, or its placement part
  yamuk site --out FILE                            the yamuk_double site LEF
  yamuk rails GDS LEF CELL                         the rail test of a built cell";

/// z3's resource limit for one width, a count, so that every machine gives the same answer.
pub const DEFAULT_RLIMIT: u64 = 4_000_000_000;

pub fn run(args: Vec<String>) -> i32 {
    match dispatch(&args) {
        Ok(()) => 0,
        Err(message) => {
            eprintln!("yamuk: {message}");
            1
        }
    }
}

fn option(args: &[String], name: &str) -> Result<Option<String>, String> {
    match args.iter().position(|a| a == name) {
        Some(i) => args.get(i + 1).cloned().map(Some).ok_or(format!("{name} needs a value")),
        None => Ok(None),
    }
}

fn dispatch(args: &[String]) -> Result<(), String> {
    let command = args.first().ok_or(USAGE)?;
    let rest = &args[1..];
    match command.as_str() {
        "build" | "draw" => {
            let spec_path = rest.first().filter(|a| !a.starts_with("--")).ok_or(USAGE)?;
            let out = PathBuf::from(option(rest, "--out")?.unwrap_or("build".into()));
            let rlimit = match option(rest, "--rlimit")? {
                Some(text) => text.parse::<u64>().map_err(|_| format!("--rlimit {text} is not a count"))?,
                None => DEFAULT_RLIMIT,
            };
            build(Path::new(spec_path), &out, rlimit, command == "build")
        }
        "model" => {
            let spec_path = rest.first().filter(|a| !a.starts_with("--")).ok_or(USAGE)?;
            let out = option(rest, "--out")?.ok_or(USAGE)?;
            let options = model::Options {
                placement_only: rest.iter().any(|a| a == "--placement"),
                symmetry: !rest.iter().any(|a| a == "--no-symmetry"),
                ranks: !rest.iter().any(|a| a == "--no-ranks"),
            };
            let netlist = spec::build(Path::new(spec_path)).map_err(|e| e.to_string())?;
            let inst = instance::from_netlist(&netlist).map_err(|e| format!("{spec_path}: {e}"))?;
            write_text(Path::new(&out), &model::write(&inst, &options))
        }
        "site" => {
            let out = option(rest, "--out")?.ok_or(USAGE)?;
            make_parent(Path::new(&out))?;
            lef::write_site(Path::new(&out))
        }
        "rails" => {
            if rest.len() != 3 {
                return Err(USAGE.into());
            }
            let report = rails::check(Path::new(&rest[0]), Path::new(&rest[1]), &rest[2])?;
            println!("{report}");
            Ok(())
        }
        _ => Err(USAGE.into()),
    }
}

fn write_text(path: &Path, text: &str) -> Result<(), String> {
    make_parent(path)?;
    util::write_atomic(path, text.as_bytes()).map_err(|e| format!("{}: {e}", path.display()))
}

fn make_parent(path: &Path) -> Result<(), String> {
    match path.parent() {
        Some(dir) => std::fs::create_dir_all(dir).map_err(|e| format!("{}: {e}", dir.display())),
        None => Ok(()),
    }
}

fn build(spec_path: &Path, out: &Path, rlimit: u64, solve: bool) -> Result<(), String> {
    let netlist = spec::build(spec_path).map_err(|e| e.to_string())?;
    let name = netlist.cell.trim_start_matches(crate::netlist::PREFIX).to_string();
    let cdl_path = out.join("cdl").join(format!("{}.cdl", netlist.cell));
    make_parent(&cdl_path)?;
    cdl::write(&cdl_path, &netlist)
        .map_err(|e| format!("{}: {e}", netlist.cell))?;

    let solve_dir = out.join("solve").join(&name);
    let inst = instance::from_netlist(&netlist).map_err(|e| format!("{}: {e}", spec_path.display()))?;
    let instance_path = solve_dir.join("instance.json");
    let model_path = solve_dir.join("model.smt2");
    let bound_path = solve_dir.join("placement.smt2");
    let result_path = solve_dir.join("z3.json");
    write_text(&instance_path, &serde_json::to_string_pretty(&inst).map_err(|e| e.to_string())?)?;
    write_text(&model_path, &model::write(&inst, &model::Options::default()))?;
    write_text(&bound_path, &model::write(&inst, &model::Options { placement_only: true, symmetry: true, ranks: false }))?;

    if solve {
        let python = std::env::var("YAMUK_PYTHON").unwrap_or(".venv/bin/python".into());
        let status = Command::new(&python)
            .arg("solve/z3_run.py")
            .arg(&model_path)
            .arg("--bound")
            .arg(&bound_path)
            .args(["--low", &inst.min_sites.to_string(), "--high", &inst.max_sites.to_string()])
            .args(["--rlimit", &rlimit.to_string()])
            .arg("--out")
            .arg(&result_path)
            .status()
            .map_err(|e| format!("{python}: {e}"))?;
        if !status.success() {
            return Err(format!("{}: z3 found no layout", netlist.cell));
        }
    }
    let result = std::fs::read_to_string(&result_path).map_err(|e| format!("{}: {e}", result_path.display()))?;
    let solution = realise::Solution::from_json(&result)?;
    let layout = realise::realise(&inst, &netlist, &solution).map_err(|e| format!("{}: {e}", netlist.cell))?;

    write_text(
        &out.join("layout").join(format!("{}.json", layout.cell)),
        &serde_json::to_string(&layout).map_err(|e| e.to_string())?,
    )?;
    for (folder, writer) in [("gds", gds::write as fn(&_, &Path) -> Result<(), String>), ("lef", lef::write), ("mag", mag::write)] {
        let path = out.join(folder).join(format!("{}.{folder}", layout.cell));
        make_parent(&path)?;
        writer(&layout, &path)?;
    }
    println!(
        "yamuk: {} is {} sites, {:.3} by {:.3} um",
        layout.cell,
        layout.width / crate::template::SITE_W,
        layout.width as f64 / 1000.0,
        layout.height as f64 / 1000.0
    );
    Ok(())
}
