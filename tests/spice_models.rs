use std::collections::HashMap;
use std::env;
use std::fs::{self, File};
use std::io;
use std::path::{Path, PathBuf};
use std::process::{Child, Command, ExitStatus, Stdio};
use std::thread;
use std::time::{Duration, Instant};

use yamuk::netlist::{NFET_MODEL, PFET_MODEL, SPECIAL_NFET_MODEL};
use yamuk::spice_models::{self, COMBINED, CORNERS, LIBRARY};

const PDK: &str = "sky130A";
const TOLERANCE: f64 = 1e-6;
const TIMEOUT: Duration = Duration::from_secs(300);

const FAILURES: [&str; 9] = [
    "fatal",
    "undefined parameter",
    "unknown subckt",
    "could not find",
    "can't find",
    "singular matrix",
    "iteration limit",
    "timestep too small",
    "interrupted",
];

fn pdk_root() -> PathBuf {
    match env::var("PDK_ROOT") {
        Ok(root) if !root.is_empty() => PathBuf::from(root),
        _ => panic!("PDK_ROOT is not set, so the kit's SPICE library cannot be read"),
    }
}

fn broken_kit_root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/spice_models")
}

fn file_name(path: &Path) -> &str {
    path.file_name().and_then(|n| n.to_str()).unwrap_or_default()
}

// Choice of files

#[test]
fn subset_holds_the_fet_files_alone() {
    let root = pdk_root();
    for corner in CORNERS {
        let models = spice_models::fet_models(&root, PDK, corner).unwrap();
        let names: Vec<&str> = models.includes().map(file_name).collect();
        for wanted in [
            format!("parameters_fet_{corner}.spice"),
            "models_global.spice".to_string(),
            "models_fet.spice".to_string(),
            format!("{SPECIAL_NFET_MODEL}__{corner}.pm3.spice"),
        ] {
            assert!(names.contains(&wanted.as_str()), "{corner}: {wanted} is not in {names:?}");
        }
        for unwanted in [
            "models_bjt.spice",
            "models_diodes.spice",
            "models_resistors.spice",
            "models_capacitors.spice",
            "all.spice",
            "specialized_cells.spice",
        ] {
            assert!(!names.contains(&unwanted), "{corner}: {unwanted} is in the subset");
        }

        for path in models.includes() {
            assert!(path.is_absolute() && path.starts_with(root.join(PDK)), "{}", path.display());
            assert!(!path.components().any(|c| c.as_os_str() == ".."), "{}", path.display());
        }
        let lines = models.deck_lines();
        assert!(lines.to_ascii_lowercase().contains(".param mc_mm_switch=0"), "{lines}");
        assert!(!lines.lines().any(|line| line.to_ascii_lowercase().starts_with(".lib")), "{lines}");
    }
}

#[test]
fn unknown_corner_is_refused() {
    let root = pdk_root();
    for corner in ["ff", "tt_mm", "TT", ""] {
        let error = spice_models::fet_models(&root, PDK, corner).unwrap_err();
        assert!(error.contains(&format!("corner \"{corner}\"")) && error.contains("tt, ss, sf, fs"), "{error}");
    }
}

#[test]
fn missing_kit_is_refused() {
    let root = pdk_root();
    let error = spice_models::fet_models(&root, "nokit", "tt").unwrap_err();
    assert!(error.contains("nokit") && error.contains("does not exist"), "{error}");
    assert!(spice_models::spinit(&root, "nokit").unwrap_err().contains("does not exist"));
    assert!(spice_models::fet_models(&root, "", "tt").unwrap_err().contains("not a kit name"));
}

#[test]
fn broken_library_is_refused() {
    let root = broken_kit_root();
    let error = |corner: &str| spice_models::fet_models(&root, PDK, corner).unwrap_err();

    let missing = error("tt");
    assert!(missing.contains("parameters_fet_tt.spice") && missing.contains("cannot be read"), "{missing}");
    let undefined = error("ss");
    assert!(undefined.contains(&format!("keeps no definition of {PFET_MODEL}, {SPECIAL_NFET_MODEL}")), "{undefined}");
    assert!(error("sf").contains("line 19: .model is not expected in the sf section"));
    assert!(error("fs").contains("has no .endl"));
    assert!(spice_models::spinit(&root, PDK).unwrap_err().contains("is missing"));
}

// Currents against the full library

/// Each of our three devices at one bias point, and a print of the quantities compared.
fn deck(title: &str, models: &str) -> String {
    format!(
        "{title}
{models}
.temp 25

* nfet, pfet and special nfet, each with Vgs = Vds
Xn dn gn 0 0 {NFET_MODEL} w=0.65 l=0.15
Vdn dn 0 1.8
Vgn gn 0 1.8
Xp dp gp 0 0 {PFET_MODEL} w=1.0 l=0.15
Vdp dp 0 -1.8
Vgp gp 0 -1.8
Xs ds gs 0 0 {SPECIAL_NFET_MODEL} w=0.36 l=0.15
Vds ds 0 1.8
Vgs gs 0 1.8

.control
set num_threads=1
set numdgt=15
op
print {}
quit
.endc

.end
",
        quantities().join(" ")
    )
}

/// Drain currents, and the gate capacitance too, because our delays depend on the charge
/// model as much as on the current.
fn quantities() -> Vec<String> {
    let mut names = vec!["i(vdn)".to_string(), "i(vdp)".to_string(), "i(vds)".to_string()];
    for (instance, model) in [("xn", NFET_MODEL), ("xp", PFET_MODEL), ("xs", SPECIAL_NFET_MODEL)] {
        names.push(format!("@m.{instance}.m{model}[cgg]"));
    }
    names
}

fn wait(child: &mut Child) -> Result<ExitStatus, String> {
    let start = Instant::now();
    loop {
        if let Some(status) = child.try_wait().map_err(|e| format!("ngspice: {e}"))? {
            return Ok(status);
        }
        if start.elapsed() > TIMEOUT {
            let _ = child.kill();
            let _ = child.wait();
            return Err(format!("ngspice ran over {} s", TIMEOUT.as_secs()));
        }
        thread::sleep(Duration::from_millis(20));
    }
}

/// Every "name = number" line of the log. A value that is no number fails.
fn printed_values(log: &str) -> Result<HashMap<String, f64>, String> {
    let mut values = HashMap::new();
    for line in log.lines() {
        let Some((name, text)) = line.trim().split_once(" = ") else { continue };
        if name.contains(char::is_whitespace) {
            continue;
        }
        let value = text.trim().parse::<f64>().map_err(|_| format!("ngspice printed {name} = {text}, no number"))?;
        values.insert(name.to_string(), value);
    }
    Ok(values)
}

fn run_folder(name: &str) -> PathBuf {
    env::temp_dir().join(format!("yamuk_spice_models_{name}_{}", std::process::id()))
}

/// Runs the deck with `ngspice -b` in a folder of its own, beside the kit's spinit, and returns
/// what it printed. The folder is kept when the run fails.
fn simulate(name: &str, deck: &str) -> Result<HashMap<String, f64>, String> {
    let folder = run_folder(name);
    let _ = fs::remove_dir_all(&folder);
    let io_error = |e: io::Error| format!("{}: {e}", folder.display());
    fs::create_dir_all(&folder).map_err(io_error)?;

    let spinit = spice_models::spinit(&pdk_root(), PDK)?;
    let mut init = fs::read_to_string(&spinit).map_err(|e| format!("{}: {e}", spinit.display()))?;
    init.push_str("\nset num_threads=1\n");
    fs::write(folder.join(".spiceinit"), init).map_err(io_error)?;
    fs::write(folder.join("deck.spice"), deck).map_err(io_error)?;

    let stdout = File::create(folder.join("ngspice.out")).map_err(io_error)?;
    let stderr = File::create(folder.join("ngspice.err")).map_err(io_error)?;
    let mut child = Command::new("ngspice")
        .args(["-b", "deck.spice"])
        .current_dir(&folder)
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .stdout(stdout)
        .stderr(stderr)
        .spawn()
        .map_err(|e| match e.kind() {
            io::ErrorKind::NotFound => "ngspice is not on PATH".to_string(),
            _ => format!("cannot start ngspice: {e}"),
        })?;
    let status = wait(&mut child)?;

    let mut log = fs::read_to_string(folder.join("ngspice.out")).map_err(io_error)?;
    log.push_str(&fs::read_to_string(folder.join("ngspice.err")).map_err(io_error)?);
    let failures: Vec<&str> = log
        .lines()
        .map(str::trim)
        .filter(|line| {
            let line = line.to_ascii_lowercase();
            line.starts_with("error") || FAILURES.iter().any(|failure| line.contains(failure))
        })
        .collect();
    if !status.success() || !failures.is_empty() {
        return Err(format!("ngspice {status} in {}: {}", folder.display(), failures.join(" | ")));
    }
    let values = printed_values(&log)?;

    fs::remove_dir_all(&folder).map_err(io_error)?;
    Ok(values)
}

fn value(values: &HashMap<String, f64>, name: &str, run: &str) -> f64 {
    match values.get(name) {
        Some(&value) if value.is_finite() && value != 0.0 => value,
        Some(value) => panic!("{run}: {name} = {value}"),
        None => panic!("{run}: ngspice printed no {name}"),
    }
}

/// The subset against the kit's whole combined library, at one corner.
fn subset_matches_full_library(corner: &str) {
    let root = pdk_root();
    let models = spice_models::fet_models(&root, PDK, corner).unwrap();
    let library = root.join(PDK).join(COMBINED).join(LIBRARY);

    let subset_deck = deck(&format!("FET bias points at {corner}, FET subset"), &models.deck_lines());
    let subset = simulate(&format!("subset_{corner}"), &subset_deck).unwrap();
    let full_deck = deck(
        &format!("FET bias points at {corner}, full library"),
        &format!(".lib \"{}\" {corner}", library.display()),
    );
    let full = simulate(&format!("full_{corner}"), &full_deck).unwrap();

    for name in quantities() {
        let ours = value(&subset, &name, "subset");
        let kit = value(&full, &name, "full library");
        let difference = ((ours - kit) / kit).abs();
        println!("{corner} {name}: {ours:.9e} with the subset, {kit:.9e} with the full library");
        assert!(difference <= TOLERANCE, "{corner} {name}: {ours:e} with the subset, {kit:e} with the full library");
    }

    // currents of 1.8 V devices fully on
    for name in ["i(vdn)", "i(vdp)", "i(vds)"] {
        assert!(value(&subset, name, "subset").abs() > 1e-5, "{corner} {name} is under 10 uA");
    }
}

#[test]
fn failed_run_is_an_error() {
    let deck = "unknown model
Xn d g 0 0 no_such_fet w=0.65 l=0.15
Vd d 0 1.8
Vg g 0 1.8
.control
op
print i(vd)
quit
.endc
.end
";
    let error = simulate("unknown_model", deck).unwrap_err();
    assert!(error.contains("exit status: 1") && error.contains("unknown subckt"), "{error}");
    fs::remove_dir_all(run_folder("unknown_model")).unwrap();

    assert!(printed_values("i(vdn) = 1.5e-4A").unwrap_err().contains("no number"));
    assert_eq!(printed_values("Circuit: bias\ni(vdn) = -2.5e-4\n").unwrap()["i(vdn)"], -2.5e-4);
}

#[test]
fn subset_matches_full_library_at_tt() {
    subset_matches_full_library("tt");
}

#[test]
fn subset_matches_full_library_at_ss() {
    subset_matches_full_library("ss");
}
