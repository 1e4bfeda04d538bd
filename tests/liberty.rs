use std::path::Path;

use yamuk::{liberty, spec};

/// c2_1's inputs each gate two core nfets of 0.65 um and two hvt pfets of 1.0 um at L = 0.15 um,
/// 0.495 um2 in all. The kit's nfet_01v8 model has epsrox = 3.9 and toxe = 4.148 nm, so
/// Cox = 3.9 * 8.854e-12 / 4.148e-9 = 8.32e-3 F/m2 = 8.32 fF/um2, and each input is 4.12 fF.
#[test]
fn c2_1_input_capacitance_is_gate_area_times_cox() {
    let spec = spec::load(Path::new("cells/c2_1.toml")).unwrap();
    let view = liberty::cell_view(&spec, Path::new("lef/yamuk__c2_1.lef")).unwrap();
    let by_hand_pf = (2.0 * 0.65 + 2.0 * 1.0) * 0.15 * 8.32e-3;
    assert_eq!(view.inputs.len(), 2);
    for (pin, capacitance) in &view.inputs {
        let ratio = capacitance / by_hand_pf;
        assert!((0.95..1.05).contains(&ratio), "{pin}: {capacitance} pF against {by_hand_pf} pF by hand");
    }
    assert_eq!((view.width_nm, view.height_nm), (2300, 5440));
}

#[test]
fn missing_or_garbled_lef_is_refused() {
    let spec = spec::load(Path::new("cells/c2_1.toml")).unwrap();
    let missing = liberty::cell_view(&spec, Path::new("tests/cases/no_such.lef")).unwrap_err();
    assert!(missing.contains("cannot read LEF"), "{missing}");

    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("liberty");
    std::fs::create_dir_all(&folder).unwrap();
    let text = std::fs::read_to_string("lef/yamuk__c2_1.lef").unwrap();
    for (name, damaged) in [
        ("garbled.lef", text.replacen("SIZE 2.300 BY 5.440 ;", "SIZE 2.300 BY ;", 1)),
        ("no_gate_area.lef", text.replacen("ANTENNAGATEAREA 0.495000 ;", "", 1)),
        ("no_pin.lef", text.replacen("PIN B\n", "PIN C\n", 1).replacen("END B\n", "END C\n", 1)),
    ] {
        assert_ne!(damaged, text, "{name} changed nothing");
        let path = folder.join(name);
        std::fs::write(&path, damaged).unwrap();
        assert!(liberty::cell_view(&spec, &path).is_err(), "{name} was accepted");
    }
}
