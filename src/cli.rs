//! The yamuk command line.

use crate::{area, block, cdl, gds, instance, lef, liberty, library, mag, model, rails, realise, spec, util, verilog};
use std::path::{Path, PathBuf};
use std::process::Command;

const USAGE: &str = "usage:
  yamuk build CELL.toml [--out DIR] [--rlimit N]   spec to CDL, model, z3, GDS, .mag and LEF
  yamuk draw CELL.toml [--out DIR]                 draw again from the last z3 result
  yamuk model CELL.toml --width W --out FILE [--placement] [--drop GROUP,...]
                                                   the SMT-LIB2 model at W sites, or its placement part
  yamuk models CELL.toml --out DIR [--drop GROUP,...]
                                                   instance, models, placement parts and routing graphs
                                                   at every width searched; prints the width range
  yamuk site --out FILE                            the yamuk_double site LEF
  yamuk rails GDS LEF CELL                         the rail test of a built cell
  yamuk block CELL.toml... --lef-dir DIR --out DIR the routed block's netlist, flow hooks and
                                                   provisional Liberty, from every spec and its LEF
  yamuk library-list CELL.toml... --out FILE       signoff's cell list, from every spec
  yamuk verilog CELL.toml... --out DIR             each cell's Verilog model, DIR/yamuk__CELL.v
  yamuk area --run RUN --out FILE [--lef-dir DIR]  the area table of every committed cell LEF against
                                                   the kit's maj3, naming RUN as the run that made it";

/// z3's resource limit for one width, a count, so that every machine gives the same answer.
pub const DEFAULT_RLIMIT: u64 = 4_000_000_000;

/// Rounds of connectivity cuts that the runner may add at one width before it gives up.
pub const ROUNDS: u32 = 400;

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
            let options = model_options(rest)?;
            let width = option(rest, "--width")?.ok_or(USAGE)?;
            let width = width.parse::<i64>().ok().filter(|w| *w >= 1).ok_or(format!("--width {width} is not a count of sites"))?;
            write_text(Path::new(&out), &model::write(&load_instance(spec_path)?, width, &options))
        }
        "models" => {
            let spec_path = rest.first().filter(|a| !a.starts_with("--")).ok_or(USAGE)?;
            let out = PathBuf::from(option(rest, "--out")?.ok_or(USAGE)?);
            let options = model_options(rest)?;
            let inst = load_instance(spec_path)?;
            write_models(&inst, &out, &options)?;
            println!("{} {}", inst.min_sites, inst.max_sites);
            Ok(())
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
        "block" => {
            let specs: Vec<&String> = rest.iter().take_while(|a| !a.starts_with("--")).collect();
            let lef_dir = PathBuf::from(option(rest, "--lef-dir")?.ok_or(USAGE)?);
            let out = PathBuf::from(option(rest, "--out")?.ok_or(USAGE)?);
            if specs.is_empty() {
                return Err(USAGE.into());
            }
            write_block(&specs, &lef_dir, &out)
        }
        "library-list" => {
            let specs: Vec<&Path> = rest.iter().take_while(|a| !a.starts_with("--")).map(Path::new).collect();
            let out = option(rest, "--out")?.ok_or(USAGE)?;
            if specs.is_empty() {
                return Err(USAGE.into());
            }
            write_text(Path::new(&out), &library::text(&specs, Path::new("."))?)
        }
        "verilog" => {
            let specs: Vec<&String> = rest.iter().take_while(|a| !a.starts_with("--")).collect();
            let out = PathBuf::from(option(rest, "--out")?.ok_or(USAGE)?);
            if specs.is_empty() {
                return Err(USAGE.into());
            }
            for path in specs {
                let spec = spec::load(Path::new(path)).map_err(|e| e.to_string())?;
                spec::check(&spec).map_err(|e| e.to_string())?;
                let text = verilog::text(&spec, path)?;
                write_text(&out.join(format!("{}.v", spec.cell_name())), &text)?;
            }
            Ok(())
        }
        "area" => {
            let run = option(rest, "--run")?.ok_or("area: --run must name the run that makes the table")?;
            let out = option(rest, "--out")?.ok_or(USAGE)?;
            let lef_dir = PathBuf::from(option(rest, "--lef-dir")?.unwrap_or("lef".into()));
            let kit_lef = area::kit_lef(std::env::var("PDK_ROOT").ok())?;
            let rows = area::rows(&area::cell_lefs(&lef_dir)?, &kit_lef)?;
            write_text(Path::new(&out), &area::document(&rows, &run)?)
        }
        _ => Err(USAGE.into()),
    }
}

fn write_block(specs: &[&String], lef_dir: &Path, out: &Path) -> Result<(), String> {
    let mut cells = Vec::new();
    let mut views = Vec::new();
    for path in specs {
        let spec = spec::load(Path::new(path.as_str())).map_err(|e| e.to_string())?;
        spec::check(&spec).map_err(|e| e.to_string())?;
        let lef_path = lef_dir.join(format!("{}.lef", spec.cell_name()));
        let view = liberty::cell_view(&spec, &lef_path)?;
        let width_nm = view.width_nm;
        if width_nm % crate::template::SITE_W != 0 || view.height_nm != crate::template::CELL_H {
            return Err(format!("{}: {} by {} nm is not a double-height cell of whole sites", lef_path.display(), width_nm, view.height_nm));
        }
        cells.push(block::Cell {
            name: spec.cell_name(),
            inputs: spec.inputs.clone(),
            outputs: spec.outputs.clone(),
            sites: width_nm / crate::template::SITE_W,
        });
        views.push(view);
    }
    views.sort_by(|a, b| a.name.cmp(&b.name));
    let plan = block::plan(cells)?;
    for (name, text) in [
        (format!("{}.v", block::DESIGN), plan.netlist()),
        ("pre_floorplan.tcl".to_string(), plan.pre_floorplan()),
        ("post_floorplan.tcl".to_string(), plan.post_floorplan()),
        ("cells.mk".to_string(), plan.make_fragment()),
        ("plan.txt".to_string(), plan.summary()),
        ("yamuk_provisional.lib".to_string(), liberty::library_text(&views)?),
    ] {
        write_text(&out.join(name), &text)?;
    }
    print!("{}", plan.summary());
    Ok(())
}

fn model_options(rest: &[String]) -> Result<model::Options, String> {
    let dropped: Vec<String> = match option(rest, "--drop")? {
        Some(list) => list.split(',').map(String::from).collect(),
        None => Vec::new(),
    };
    if let Some(unknown) = dropped.iter().find(|g| !model::GROUPS.contains(&g.as_str())) {
        return Err(format!("--drop {unknown}: no such constraint group"));
    }
    Ok(model::Options { placement_only: rest.iter().any(|a| a == "--placement"), dropped })
}

fn load_instance(spec_path: &str) -> Result<instance::Instance, String> {
    let netlist = spec::build(Path::new(spec_path)).map_err(|e| e.to_string())?;
    instance::from_netlist(&netlist).map_err(|e| format!("{spec_path}: {e}"))
}

/// The instance, and the model, its placement part and the routing graph at every width the
/// instance allows.
fn write_models(inst: &instance::Instance, dir: &Path, options: &model::Options) -> Result<(), String> {
    write_text(&dir.join("instance.json"), &serde_json::to_string_pretty(inst).map_err(|e| e.to_string())?)?;
    let bound = model::Options { placement_only: true, dropped: options.dropped.clone() };
    // one width under the least that fits the devices, so that every claimed width has a
    // narrower model to prove unsat
    for width in (inst.min_sites - 1).max(1)..=inst.max_sites {
        write_text(&dir.join(format!("model_{width}.smt2")), &model::write(inst, width, options))?;
        write_text(&dir.join(format!("placement_{width}.smt2")), &model::write(inst, width, &bound))?;
        let graph = serde_json::to_string(&model::graph(inst, width)).map_err(|e| e.to_string())?;
        write_text(&dir.join(format!("graph_{width}.json")), &graph)?;
    }
    Ok(())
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
    let result_path = solve_dir.join("z3.json");
    write_models(&inst, &solve_dir, &model::Options::default())?;

    if solve {
        let python = std::env::var("YAMUK_PYTHON").unwrap_or(".venv/bin/python".into());
        let status = Command::new(&python)
            .arg("solve/z3_run.py")
            .arg("--model")
            .arg(solve_dir.join("model_{width}.smt2"))
            .arg("--graph")
            .arg(solve_dir.join("graph_{width}.json"))
            .arg("--bound")
            .arg(solve_dir.join("placement_{width}.smt2"))
            .arg("--cuts")
            .arg(solve_dir.join("cuts_{width}.smt2"))
            .args(["--rounds", &ROUNDS.to_string()])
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
