//! Signoff's cell list, written from the specs in cells/.

use std::collections::BTreeMap;
use std::path::Path;

use crate::spec;

/// Where make writes the list, from the project's root.
pub const LIST_PATH: &str = "signoff/yamuk-library.toml";

/// Hand-written reference CDLs, and the CDLs that `yamuk build` writes from the specs.
pub const REFERENCE_DIR: &str = "tests/cases";
pub const GENERATED_DIR: &str = "build/cdl";

const HEADER: &str = "\
# Written by `yamuk library-list` from the specs in cells/ whenever make runs. It must not be
# edited, because cargo test holds it to what the generator writes.
# The cells and the views that both configurations judge: yamuk.toml with the generator's GDS,
# yamuk-mag.toml with the Magic views.
";

const LIBRARY_KEYS: &str = "\
schematic = \"tests/cases/{cell}.cdl\"
lef = [\"build/lef/{cell}.lef\", \"lef/yamuk_double.lef\"]
tap = \"sky130_fd_sc_hd__tapvpwrvgnd_1\"
abuts = [\"sky130_fd_sc_hd__inv_1\", \"sky130_fd_sc_hd__nand2_1\", \"sky130_fd_sc_hd__dfxtp_1\"]
";

/// The list for `specs`. A cell with a reference CDL in tests/cases under `root` is judged
/// against it, and any other against the generator's CDL in build/cdl.
pub fn text(specs: &[&Path], root: &Path) -> Result<String, String> {
    if specs.is_empty() {
        return Err("no specs to list".into());
    }

    // Cells by name
    let mut cells: BTreeMap<String, &Path> = BTreeMap::new();
    for &path in specs {
        let spec = spec::load(path).map_err(|error| error.to_string())?;
        let stem = path.file_stem().and_then(|stem| stem.to_str()).unwrap_or("");
        if stem != spec.name {
            return Err(format!("{}: names cell {}, so the file must be {}.toml", path.display(), spec.name, spec.name));
        }
        if let Some(first) = cells.insert(spec.cell_name(), path) {
            return Err(format!("{} and {} both give {}", first.display(), path.display(), spec.cell_name()));
        }
    }

    // Library table
    let names: Vec<String> = cells.keys().map(|name| format!("\"{name}\"")).collect();
    let mut out = format!("{HEADER}[library]\ncells = [{}]\n{LIBRARY_KEYS}", names.join(", "));

    // Cells without a reference CDL
    for name in cells.keys() {
        if root.join(REFERENCE_DIR).join(format!("{name}.cdl")).is_file() {
            continue;
        }
        out.push_str(&format!("\n[[cell]]\nname = \"{name}\"\nschematic = \"{GENERATED_DIR}/{name}.cdl\"\n"));
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::fs;
    use std::path::PathBuf;

    fn repository(relative: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join(relative)
    }

    /// A scratch root holding the specs `names`, each c2_1 under another name.
    fn scratch(test: &str, names: &[&str]) -> PathBuf {
        let root = std::env::temp_dir().join(format!("yamuk_library_{test}_{}", std::process::id()));
        let _ = fs::remove_dir_all(&root);
        fs::create_dir_all(root.join("cells")).unwrap();
        fs::create_dir_all(root.join(REFERENCE_DIR)).unwrap();
        let c2_1 = fs::read_to_string(repository("cells/c2_1.toml")).unwrap();
        for name in names {
            let text = c2_1.replace("name = \"c2_1\"", &format!("name = \"{name}\""));
            fs::write(root.join("cells").join(format!("{name}.toml")), text).unwrap();
        }
        root
    }

    fn listed(text: &str) -> (Vec<String>, BTreeMap<String, String>) {
        let value: toml::Value = toml::from_str(text).unwrap();
        let cells = value["library"]["cells"].as_array().unwrap().iter().map(|name| name.as_str().unwrap().to_string()).collect();
        let own = match value.get("cell") {
            Some(entries) => entries
                .as_array()
                .unwrap()
                .iter()
                .map(|entry| (entry["name"].as_str().unwrap().to_string(), entry["schematic"].as_str().unwrap().to_string()))
                .collect(),
            None => BTreeMap::new(),
        };
        (cells, own)
    }

    #[test]
    fn committed_list_is_what_make_writes() {
        let mut specs: Vec<PathBuf> = fs::read_dir(repository("cells"))
            .unwrap()
            .map(|entry| entry.unwrap().path())
            .filter(|path| path.extension().is_some_and(|extension| extension == "toml"))
            .collect();
        specs.sort();
        let specs: Vec<&Path> = specs.iter().map(PathBuf::as_path).collect();
        let written = text(&specs, &repository(".")).unwrap();
        let committed = fs::read_to_string(repository(LIST_PATH)).unwrap();
        assert!(committed == written, "{LIST_PATH} differs from what `yamuk library-list cells/*.toml` writes; run make");
    }

    #[test]
    fn either_order_gives_one_sorted_list() {
        let root = scratch("order", &["zz_1", "aa_1"]);
        let first = root.join("cells/zz_1.toml");
        let second = root.join("cells/aa_1.toml");
        let forward = text(&[&first, &second], &root).unwrap();
        let backward = text(&[&second, &first], &root).unwrap();
        assert_eq!(forward, backward);
        assert_eq!(listed(&forward).0, ["yamuk__aa_1", "yamuk__zz_1"]);
        assert!(forward.starts_with("# Written by `yamuk library-list`"));
        fs::remove_dir_all(&root).unwrap();
    }

    #[test]
    fn reference_cdl_is_used_where_one_exists() {
        let root = scratch("reference", &["aa_1", "zz_1"]);
        fs::write(root.join(REFERENCE_DIR).join("yamuk__aa_1.cdl"), "").unwrap();
        let list = text(&[&root.join("cells/aa_1.toml"), &root.join("cells/zz_1.toml")], &root).unwrap();
        let (cells, own) = listed(&list);
        assert_eq!(cells, ["yamuk__aa_1", "yamuk__zz_1"]);
        assert_eq!(own.len(), 1);
        assert_eq!(own["yamuk__zz_1"], "build/cdl/yamuk__zz_1.cdl");
        assert!(list.contains("\nschematic = \"tests/cases/{cell}.cdl\"\n"));
        fs::remove_dir_all(&root).unwrap();
    }

    #[test]
    fn missing_spec_fails_with_its_name() {
        let root = scratch("missing", &["aa_1"]);
        let missing = root.join("cells/no_such_cell.toml");
        let error = text(&[&root.join("cells/aa_1.toml"), &missing], &root).unwrap_err();
        assert!(error.contains(&missing.display().to_string()), "{error}");
        fs::remove_dir_all(&root).unwrap();
    }

    #[test]
    fn garbled_spec_fails_with_its_name() {
        let garbled = repository("tests/cases/bad_specs/parse.toml");
        let error = text(&[&repository("cells/c2_1.toml"), &garbled], &repository(".")).unwrap_err();
        assert!(error.starts_with(&format!("{}:3:", garbled.display())), "{error}");
    }

    #[test]
    fn spec_named_apart_from_its_file_fails() {
        let root = scratch("stem", &["aa_1"]);
        let renamed = root.join("cells/bb_1.toml");
        fs::rename(root.join("cells/aa_1.toml"), &renamed).unwrap();
        let error = text(&[&renamed], &root).unwrap_err();
        assert!(error.contains("bb_1.toml: names cell aa_1"), "{error}");
        fs::remove_dir_all(&root).unwrap();
    }

    #[test]
    fn one_spec_twice_fails() {
        let spec = repository("cells/c2_1.toml");
        let error = text(&[&spec, &spec], &repository(".")).unwrap_err();
        assert!(error.contains("both give yamuk__c2_1"), "{error}");
    }

    #[test]
    fn no_specs_fails() {
        assert!(text(&[], &repository(".")).is_err());
    }
}
