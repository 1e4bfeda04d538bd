use std::fs;
use std::path::{Path, PathBuf};

use yamuk::cdl;
use yamuk::netlist::{NFET_MODEL, Netlist, PFET_MODEL, SPECIAL_NFET_MODEL};
use yamuk::spec;

fn repository(relative: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(relative)
}

/// c2_1 with extra keys in its core stage (SN) and output stage (Q).
fn c2_with(core: &str, output: &str, drive: i64) -> String {
    format!(
        "name = \"c2_1\"\ninputs = [\"A\", \"B\"]\noutputs = [\"Q\"]\nstate = \"Q = A&B | Q&(A|B)\"\ndrive = {drive}\n\n\
         [[stage]]\noutput = \"SN\"\npull_down = \"A*B + Q*(A + B)\"\npull_up = \"A*B + Q*(A + B)\"\n{core}\n\n\
         [[stage]]\noutput = \"Q\"\npull_down = \"SN\"\npull_up = \"SN\"\n{output}\n"
    )
}

fn build_text(text: &str) -> Result<Netlist, String> {
    let path = Path::new("inline.toml");
    let spec = spec::parse(path, text).map_err(|error| error.to_string())?;
    spec::check(&spec).map_err(|error| error.to_string())?;
    spec::netlist(&spec).map_err(|error| error.to_string())
}

fn device<'a>(netlist: &'a Netlist, name: &str) -> &'a yamuk::netlist::Device {
    netlist.devices.iter().find(|device| device.name == name).unwrap_or_else(|| panic!("no device {name}"))
}

// Bad specs

#[test]
fn bad_specs_give_exactly_their_errors() {
    let folder = repository("tests/cases/bad_specs");
    let mut cases: Vec<String> = fs::read_dir(&folder)
        .unwrap()
        .map(|entry| entry.unwrap().file_name().into_string().unwrap())
        .collect();
    cases.sort();
    for file in &cases {
        let (stem, extension) = file.rsplit_once('.').unwrap();
        let partner = if extension == "toml" { "err" } else { "toml" };
        assert!(cases.contains(&format!("{stem}.{partner}")), "{file} has no .{partner}");
    }
    for required in [
        "parse", "unknown_net", "undriven_node", "wrong_function", "fight", "narrow_nfet", "race_undeclared", "race_unreached",
        "pass_undriven", "mutex_without_race",
    ] {
        assert!(cases.contains(&format!("{required}.toml")), "no bad spec {required}.toml");
    }

    for file in cases.iter().filter(|file| file.ends_with(".toml")) {
        let path = folder.join(file);
        let expected = fs::read_to_string(path.with_extension("err")).unwrap();
        let error = match spec::build(&path) {
            Ok(_) => panic!("{file} passed"),
            Err(error) => error.to_string(),
        };
        assert_eq!(error, format!("{}:{}", path.display(), expected.trim_end()), "{file}");
    }
}

#[test]
fn missing_spec_fails() {
    let path = repository("tests/cases/no_such_cell.toml");
    let error = spec::build(&path).unwrap_err();
    assert!(error.to_string().starts_with(&format!("{}:0: cannot read the spec", path.display())));
}

#[test]
fn garbled_specs_fail() {
    let cases = [
        ("", "1: missing field `name`"),
        ("name = \"x\"\ninputs = []\noutputs = [\"Y\"]\nstate = \"Y = 1\"\n", "2: inputs must name at least one net"),
        (&c2_with("", "", 0), "5: drive 0 must be 1 or more"),
        (&c2_with("", "", 9), "5: drive 9 is over 8, the largest drive the template draws"),
        (&c2_with("", "", i64::MAX), &format!("5: drive {} is over 8, the largest drive the template draws", i64::MAX)),
        (&c2_with("nfet_w = 5.205", "", 1), "11: nfet MN0 (stage SN, gate A) folds into 9 fingers, over the 8 that the template draws"),
        (&c2_with("", "nfet_w = 0.66", 8), "17: nfet MN5 (stage Q, gate SN) folds into 9 fingers, over the 8 that the template draws"),
        (&c2_with("pfet_w = 1e9", "", 1), "11: pfet MP0 (stage SN, gate A) folds into 1000000000 fingers, over the 8 that the template draws"),
        (&c2_with("nfet_w = 0.4213", "", 1), "11: nfet_w of stage SN: width 0.4213 um is off the 5 nm grid"),
        (&c2_with("widths = { C = 0.5 }", "", 1), "11: widths names C, which gates no device of stage SN"),
        (&c2_with("", "", 1).replace("Q&(A|B)\"", "Q&(A|B\""), "4: state \"Q = A&B | Q&(A|B\": missing ')'"),
        (&c2_with("", "", 1).replace("Q = A&B | Q&(A|B)", "Q = A&B | SN"), "4: state of Q names SN, which is neither an input nor an output"),
        (&c2_with("", "", 1).replace("output = \"Q\"", "output = \"SN\""), "14: node SN is already driven by the stage on line 8"),
    ];
    for (text, expected) in cases {
        assert_eq!(build_text(text).unwrap_err(), format!("inline.toml:{expected}"));
    }
}

// c2_1 and its reference

#[test]
fn c2_1_matches_the_hand_written_reference() {
    let generated = spec::build(&repository("cells/c2_1.toml")).unwrap();
    let reference = cdl::read(&repository("tests/cases/yamuk__c2_1.cdl")).unwrap();
    assert_eq!(generated.devices.len(), 12);
    cdl::same_netlist(&generated, &reference).unwrap();
    cdl::same_netlist(&reference, &generated).unwrap();

    let text = cdl::to_cdl(&generated);
    assert!(text.contains("\nMMN0 SN A SN_n0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"));
    assert!(text.contains("\n.SUBCKT yamuk__c2_1 A B VGND VNB VPB VPWR Q\n"));
    assert_eq!(cdl::parse(&text).unwrap(), generated);
}

// The other central cells and their references

fn matches_its_reference(spec: &str, reference: &str, devices: usize) {
    let generated = spec::build(&repository(spec)).unwrap();
    let reference = cdl::read(&repository(reference)).unwrap();
    assert_eq!(generated.devices.len(), devices, "{spec}");
    assert_eq!(reference.devices.len(), devices, "{spec}");
    cdl::same_netlist(&generated, &reference).unwrap();
    cdl::same_netlist(&reference, &generated).unwrap();
}

#[test]
fn c2_2_matches_the_hand_written_reference() {
    matches_its_reference("cells/c2_2.toml", "tests/cases/yamuk__c2_2.cdl", 14);
}

#[test]
fn c2_4_matches_the_hand_written_reference() {
    matches_its_reference("cells/c2_4.toml", "tests/cases/yamuk__c2_4.cdl", 18);
}

#[test]
fn ac2p_1_matches_the_hand_written_reference() {
    matches_its_reference("cells/ac2p_1.toml", "tests/cases/yamuk__ac2p_1.cdl", 8);
}

#[test]
fn c2r_1_matches_the_hand_written_reference() {
    matches_its_reference("tests/cases/c2r_1.toml", "tests/cases/yamuk__c2r_1.cdl", 14);
}

#[test]
fn ac2p_1_with_a_and_p_swapped_on_one_device_does_not_match() {
    let generated = spec::build(&repository("cells/ac2p_1.toml")).unwrap();
    let reference = cdl::read(&repository("tests/cases/yamuk__ac2p_1.cdl")).unwrap();
    let mut tried = Vec::new();
    for (number, device) in reference.devices.iter().enumerate() {
        let other = match device.gate.as_str() {
            "A" => "P",
            "P" => "A",
            _ => continue,
        };
        let mut swapped = reference.clone();
        swapped.devices[number].gate = other.to_string();
        assert!(cdl::same_netlist(&generated, &swapped).is_err(), "M{} gated by {other}", device.name);
        assert!(cdl::same_netlist(&swapped, &generated).is_err(), "M{} gated by {other}", device.name);
        tried.push(device.name.as_str());
    }
    assert_eq!(tried, ["Na", "Np", "Pa", "Pp"]);

    let mut swapped = reference.clone();
    swapped.devices.iter_mut().find(|device| device.name == "Na").unwrap().gate = "P".to_string();
    let difference = cdl::same_netlist(&generated, &swapped).unwrap_err();
    assert!(difference.contains("MNa (sky130_fd_pr__nfet_01v8 w=0.65 l=0.15, gate P, between SN and nda"), "{difference}");
}

#[test]
fn same_netlist_ignores_names_and_diffusion_order() {
    let reference = cdl::read(&repository("tests/cases/yamuk__c2_1.cdl")).unwrap();
    let mut flipped = reference.clone();
    for (number, device) in flipped.devices.iter_mut().enumerate() {
        std::mem::swap(&mut device.drain, &mut device.source);
        device.name = format!("X{number}");
        for net in [&mut device.drain, &mut device.gate, &mut device.source] {
            if !reference.is_port(net) {
                *net = format!("inner_{net}");
            }
        }
    }
    flipped.devices.reverse();
    cdl::same_netlist(&reference, &flipped).unwrap();
}

#[test]
fn same_netlist_rejects_a_swapped_gate() {
    let reference = cdl::read(&repository("tests/cases/yamuk__c2_1.cdl")).unwrap();
    let mut swapped = reference.clone();
    swapped.devices.iter_mut().find(|device| device.name == "Nqa").unwrap().gate = "B".to_string();
    let difference = cdl::same_netlist(&reference, &swapped).unwrap_err();
    assert!(difference.starts_with("MNqa (sky130_fd_pr__nfet_01v8 w=0.65 l=0.15, gate A, between VGND and ndq"), "{difference}");
    assert!(difference.contains("gate B, between VGND and ndq, bulk VNB) of the second has none"), "{difference}");

    // Same function, but A and B trade places in the series chain
    let mut reordered = reference.clone();
    for device in reordered.devices.iter_mut() {
        match device.name.as_str() {
            "Nab0" => device.gate = "B".to_string(),
            "Nab1" => device.gate = "A".to_string(),
            _ => {}
        }
    }
    assert!(cdl::same_netlist(&reference, &reordered).is_err());
}

#[test]
fn same_netlist_rejects_a_cut_net() {
    let reference = cdl::read(&repository("tests/cases/yamuk__c2_1.cdl")).unwrap();
    let mut cut = reference.clone();
    cut.devices.iter_mut().find(|device| device.name == "Nqb").unwrap().source = "cut".to_string();
    let difference = cdl::same_netlist(&reference, &cut).unwrap_err();
    assert!(difference.starts_with("12 nets in the first, 13 in the second"), "{difference}");
    assert!(difference.contains("between VGND and cut"), "{difference}");
}

#[test]
fn same_netlist_rejects_other_ports_and_sizes() {
    let reference = cdl::read(&repository("tests/cases/yamuk__c2_1.cdl")).unwrap();
    let mut reordered = reference.clone();
    reordered.ports.swap(0, 1);
    assert_eq!(
        cdl::same_netlist(&reference, &reordered).unwrap_err(),
        "ports A B VGND VNB VPB VPWR Q against B A VGND VNB VPB VPWR Q"
    );
    let mut resized = reference.clone();
    resized.devices[0].w_nm = 600;
    assert_eq!(
        cdl::same_netlist(&reference, &resized).unwrap_err(),
        "MNab0 (sky130_fd_pr__nfet_01v8 w=0.65 l=0.15, gate A, between SN and ndab, bulk VNB) of the first has no \
         counterpart in the second, and MNab0 (sky130_fd_pr__nfet_01v8 w=0.6 l=0.15, gate A, between SN and ndab, \
         bulk VNB) of the second has none in the first"
    );
}

#[test]
fn written_cdl_reads_back() {
    let generated = spec::build(&repository("cells/c2_1.toml")).unwrap();
    let folder = std::env::temp_dir().join(format!("yamuk_spec_cases_{}", std::process::id()));
    fs::create_dir_all(&folder).unwrap();
    let path = folder.join("yamuk__c2_1.cdl");
    cdl::write(&path, &generated).unwrap();
    assert_eq!(cdl::read(&path).unwrap(), generated);
    fs::remove_dir_all(&folder).unwrap();
}

// Widths and models

#[test]
fn nfet_at_036_is_a_special_nfet() {
    let netlist = spec::build(&repository("tests/cases/special_nfet.toml")).unwrap();
    assert_eq!(netlist.cell, "yamuk__special_nfet");
    for name in ["MN0", "MN1", "MN2", "MN3", "MN4"] {
        assert_eq!((device(&netlist, name).model.as_str(), device(&netlist, name).w_nm), (SPECIAL_NFET_MODEL, 360));
    }
    assert_eq!(device(&netlist, "MN5").model, NFET_MODEL);
    assert_eq!((device(&netlist, "MP0").model.as_str(), device(&netlist, "MP0").w_nm), (PFET_MODEL, 420));
}

#[test]
fn width_limits() {
    let model = |key: &str| build_text(&c2_with(key, "", 1)).map(|netlist| device(&netlist, "MN0").model.clone());
    assert_eq!(model("nfet_w = 0.42"), Ok(NFET_MODEL.to_string()));
    assert_eq!(model("nfet_w = 0.415"), Ok(SPECIAL_NFET_MODEL.to_string()));
    assert_eq!(model("nfet_w = 0.36"), Ok(SPECIAL_NFET_MODEL.to_string()));
    assert_eq!(
        model("nfet_w = 0.355"),
        Err("inline.toml:11: nfet MN0 (stage SN, gate A) is 0.355 um wide, under the 0.36 um floor".to_string())
    );
    assert!(model("pfet_w = 0.42").is_ok());
    assert_eq!(
        model("pfet_w = 0.415"),
        Err("inline.toml:11: pfet MP0 (stage SN, gate A) is 0.415 um wide, under the 0.42 um floor".to_string())
    );
}

#[test]
fn gate_widths_override_the_stage() {
    let netlist = build_text(&c2_with("nfet_w = 0.5\nwidths = { Q = 0.45 }", "", 1)).unwrap();
    assert_eq!(device(&netlist, "MN0").w_nm, 500);
    assert_eq!(device(&netlist, "MN2").w_nm, 450);
    assert_eq!(device(&netlist, "MP2").w_nm, 450);
    assert_eq!(device(&netlist, "MP0").w_nm, 1000);
}

#[test]
fn drive_folds_the_output_stage() {
    let netlist = build_text(&c2_with("", "", 2)).unwrap();
    assert_eq!(netlist.devices.len(), 14);
    for name in ["MN5_0", "MN5_1"] {
        assert_eq!(device(&netlist, name).w_nm, 650);
    }
    for name in ["MP5_0", "MP5_1"] {
        assert_eq!(device(&netlist, name).w_nm, 1000);
    }
    assert_eq!(device(&netlist, "MN0").w_nm, 650);
}

#[test]
fn the_largest_drive_and_finger_count_are_drawn() {
    let netlist = build_text(&c2_with("", "", 8)).unwrap();
    assert_eq!(netlist.devices.len(), 26);
    assert_eq!(device(&netlist, "MN5_7").w_nm, 650);
    assert_eq!(device(&netlist, "MP5_7").w_nm, 1000);

    let netlist = build_text(&c2_with("nfet_w = 5.2", "", 1)).unwrap();
    assert_eq!(device(&netlist, "MN0_7").w_nm, 650);
}

#[test]
fn folding_rounds_fingers_down_to_the_grid() {
    let netlist = build_text(&c2_with("nfet_w = 1.31", "", 1)).unwrap();
    let fingers: Vec<i64> = ["MN0_0", "MN0_1", "MN0_2"].iter().map(|name| device(&netlist, name).w_nm).collect();
    assert_eq!(fingers, [435, 435, 435]);
    assert_eq!(
        build_text(&c2_with("nfet_w = 0.7", "", 1)).unwrap_err(),
        "inline.toml:11: nfet MN0 (stage SN, gate A) folds into 2 fingers of 0.35 um, under the 0.36 um floor"
    );
}

// The switch-level check

#[test]
fn static_nand_needs_the_dual_pull_up() {
    let nand = |pull_up: &str| {
        build_text(&format!(
            "name = \"nand2\"\ninputs = [\"A\", \"B\"]\noutputs = [\"Y\"]\nstate = \"Y = !(A&B)\"\n\n\
             [[stage]]\noutput = \"Y\"\npull_down = \"A*B\"\npull_up = \"{pull_up}\"\n"
        ))
    };
    assert_eq!(nand("A + B").unwrap().devices.len(), 4);
    assert_eq!(
        nand("A*B").unwrap_err(),
        "inline.toml:7: undriven node Y: neither network of its stage conducts for A=1 B=0 with Y=0"
    );
}

#[test]
fn held_output_may_float() {
    let text = "name = \"c2_dynamic\"\ninputs = [\"A\", \"B\"]\noutputs = [\"QN\"]\n\
                state = \"QN = !(A&B | !QN&(A|B))\"\n\n\
                [[stage]]\noutput = \"QN\"\npull_down = \"A*B\"\npull_up = \"A*B\"\n";
    assert_eq!(build_text(text).unwrap().devices.len(), 4);
}

#[test]
fn state_array_with_two_outputs() {
    let text = c2_with("", "", 2).replace("outputs = [\"Q\"]", "outputs = [\"Q\", \"QN\"]").replace(
        "state = \"Q = A&B | Q&(A|B)\"",
        "state = [\n  \"Q = A&B | Q&(A|B)\",\n  \"QN = !(A&B | Q&(A|B))\",\n]",
    ) + "\n[[stage]]\noutput = \"QN\"\npull_down = \"Q\"\npull_up = \"Q\"\n";
    let netlist = build_text(&text).unwrap();
    let ports: Vec<&str> = netlist.ports.iter().map(|port| port.name.as_str()).collect();
    assert_eq!(ports, ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Q", "QN"]);
    assert_eq!(device(&netlist, "MN6_1").gate, "Q");

    let wrong = text.replace("\"QN = !(A&B | Q&(A|B))\"", "\"QN = A&B | Q&(A|B)\"");
    assert!(build_text(&wrong).unwrap_err().starts_with("inline.toml:6: QN settles to 1 for A=0 B=0 from Q=1 QN=0"));
}

// Pass devices and races

fn mutex_text() -> String {
    fs::read_to_string(repository("cells/mutex2_1.toml")).unwrap()
}

#[test]
fn mutex_filter_pfets_run_from_the_other_latch_node() {
    let netlist = spec::build(&repository("cells/mutex2_1.toml")).unwrap();
    let filters: Vec<(&str, &str, &str)> = netlist
        .devices
        .iter()
        .filter(|device| device.model == PFET_MODEL && (device.drain == "G1" || device.drain == "G2"))
        .map(|device| (device.drain.as_str(), device.gate.as_str(), device.source.as_str()))
        .collect();
    assert_eq!(filters.len(), 2 * filters.iter().filter(|(drain, _, _)| *drain == "G1").count());
    assert!(filters.iter().all(|filter| *filter == ("G1", "X1", "X2") || *filter == ("G2", "X2", "X1")), "{filters:?}");
}

#[test]
fn a_race_is_refused_where_it_does_not_hold() {
    let race = "to = [{ G1 = 1, G2 = 0 }, { G1 = 0, G2 = 1 }]";
    let cases = [
        (mutex_text().replace(race, "to = [{ G1 = 1, G2 = 0 }, { G1 = 0, G2 = 2 }]"), "10: to of the race gives G2 = 2, not 0 or 1"),
        (mutex_text().replace("from = { G1 = 0, G2 = 0 }", "from = { G1 = 0, X1 = 0 }"), "9: from of the race names X1, which is not one of G1, G2"),
        (mutex_text().replace("inputs = { R1 = 1, R2 = 1 }", "inputs = { R1 = 1 }"), "7: inputs of the race gives no value for R2"),
        (mutex_text().replace(race, "to = [{ G1 = 1, G2 = 0 }]"), "10: to of the race must list at least two outcomes, or it is no race"),
        (mutex_text().replace(race, "to = [{ G1 = 1, G2 = 0 }, { G2 = 0, G1 = 1 }]"), "10: to of the race lists G1=1 G2=0 twice"),
        (
            mutex_text().replace("from = { G1 = 0, G2 = 0 }", "from = { G1 = 1, G2 = 1 }"),
            "7: the race starts from G1=1 G2=1, which is no rest state of the cell",
        ),
        (
            mutex_text().replace("[[stage]]\noutput = \"X1\"", &format!("[[race]]\ninputs = {{ R1 = 1, R2 = 1 }}\nfrom = {{ G1 = 0, G2 = 0 }}\n{race}\n\n[[stage]]\noutput = \"X1\"")),
            "12: the race on line 7 already starts from G1=0 G2=0 under R1=1 R2=1",
        ),
        (mutex_text().replace("pull_up_source = \"X1\"", "pull_up_source = \"VPWR\""), "36: pull_up_source of stage G2 is the supply VPWR; a network runs to its rail without the key"),
        (mutex_text().replace("pull_up_source = \"X1\"", "pull_up_source = \"G2\""), "36: pull_up_source of stage G2 is the stage's own output"),
    ];
    for (text, expected) in cases {
        assert_eq!(build_text(&text).unwrap_err(), format!("inline.toml:{expected}"));
    }
}

#[test]
fn a_pass_device_fights_only_a_different_value() {
    // The pull-up passes X2, which is high whenever X1 turns the pull-down on, so they fight.
    let fighting = mutex_text().replace("pull_down = \"X1\"\npull_up = \"X1\"\npull_up_source = \"X2\"", "pull_down = \"X1\"\npull_up = \"R2\"\npull_up_source = \"X2\"");
    let error = build_text(&fighting).unwrap_err();
    assert!(error.contains("both networks of stage G1 conduct"), "{error}");
}

#[test]
fn mutex2_1_matches_the_hand_written_reference() {
    matches_its_reference("cells/mutex2_1.toml", "tests/cases/yamuk__mutex2_1.cdl", 14);
}
