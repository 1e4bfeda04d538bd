use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use yamuk::{spec, verilog};

fn repository(relative: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(relative)
}

fn cells() -> Vec<String> {
    let mut names: Vec<String> = fs::read_dir(repository("cells"))
        .unwrap()
        .map(|entry| entry.unwrap().file_name().into_string().unwrap())
        .filter(|name| name.ends_with(".toml"))
        .map(|name| name.trim_end_matches(".toml").to_string())
        .collect();
    names.sort();
    names
}

fn generated(cell: &str) -> String {
    let relative = format!("cells/{cell}.toml");
    let spec = spec::load(&repository(&relative)).unwrap();
    spec::check(&spec).unwrap();
    verilog::text(&spec, &relative).unwrap()
}

#[test]
fn committed_models_are_what_the_generator_writes() {
    let mut committed: Vec<String> = fs::read_dir(repository("verilog"))
        .unwrap()
        .map(|entry| entry.unwrap().file_name().into_string().unwrap())
        .collect();
    committed.sort();
    let expected: Vec<String> = cells().iter().map(|cell| format!("yamuk__{cell}.v")).collect();
    assert_eq!(committed, expected, "verilog/ holds a model for exactly the cells of cells/; run make verilog");
    for cell in cells() {
        let text = fs::read_to_string(repository(&format!("verilog/yamuk__{cell}.v"))).unwrap();
        assert!(text == generated(&cell), "verilog/yamuk__{cell}.v differs from what yamuk verilog writes; run make verilog");
    }
}

/// Runs the mutex testbench on a model's text in a folder of its own and returns what it printed.
fn simulate_mutex(model: &str, folder: &str) -> String {
    let dir = std::env::temp_dir().join(format!("yamuk-verilog-{folder}-{}", std::process::id()));
    fs::create_dir_all(&dir).unwrap();
    let model_path = dir.join("yamuk__mutex2_1.v");
    fs::write(&model_path, model).unwrap();
    let compiled = dir.join("tb.vvp");
    let status = Command::new("iverilog")
        .args(["-g2012", "-o"])
        .arg(&compiled)
        .arg(&model_path)
        .arg(repository("tests/cases/verilog/mutex2_1_tb.v"))
        .status()
        .expect("iverilog must be installed");
    assert!(status.success(), "iverilog failed");
    let output = Command::new("vvp").arg("-n").arg(&compiled).output().expect("vvp must be installed");
    assert!(output.status.success(), "vvp failed");
    fs::remove_dir_all(&dir).unwrap();
    String::from_utf8(output.stdout).unwrap()
}

#[test]
fn mutex_model_never_grants_both_and_ties_to_x() {
    let printed = simulate_mutex(&generated("mutex2_1"), "tie");
    assert!(printed.lines().any(|line| line == "PASS"), "{printed}");
    assert!(!printed.contains("FAIL"), "{printed}");
}

#[test]
fn mutex_model_without_the_tie_rule_fails_the_testbench() {
    // Both UDPs keep their state where the race starts, so the tie leaves both grants low.
    let model = generated("mutex2_1").replace("1 1 0 : 0 : x;", "1 1 0 : 0 : -;");
    let printed = simulate_mutex(&model, "no-tie");
    assert!(printed.contains("FAIL: tie"), "{printed}");
    assert!(!printed.lines().any(|line| line == "PASS"), "{printed}");
}
