use std::fs;
use std::io::{self, Write};
use std::path::Path;

/// Writes `contents` to `path` through a temporary file in the same folder and
/// a rename, so a reader never sees a half-written file.
pub fn write_atomic(path: &Path, contents: &[u8]) -> io::Result<()> {
    let name = path
        .file_name()
        .ok_or_else(|| io::Error::new(io::ErrorKind::InvalidInput, "path has no file name"))?;
    let mut temporary_name = std::ffi::OsString::from(".");
    temporary_name.push(name);
    temporary_name.push(format!(".{}.tmp", std::process::id()));
    let temporary = path.with_file_name(temporary_name);

    let result = (|| {
        let mut file = fs::File::create(&temporary)?;
        file.write_all(contents)?;
        file.sync_all()?;
        fs::rename(&temporary, path)
    })();
    if result.is_err() {
        let _ = fs::remove_file(&temporary);
    }
    result
}

/// Formats a length in nm as µm the way the kit's netlists do (650 as 0.65,
/// 1000 as 1.0).
pub fn format_um(nm: i64) -> String {
    let sign = if nm < 0 { "-" } else { "" };
    let nm = nm.abs();
    let fraction = format!("{:03}", nm % 1000);
    let fraction = fraction.trim_end_matches('0');
    let fraction = if fraction.is_empty() { "0" } else { fraction };
    format!("{sign}{}.{fraction}", nm / 1000)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn um_formatting() {
        assert_eq!(format_um(650), "0.65");
        assert_eq!(format_um(1000), "1.0");
        assert_eq!(format_um(355), "0.355");
        assert_eq!(format_um(1500), "1.5");
        assert_eq!(format_um(150), "0.15");
        assert_eq!(format_um(0), "0.0");
    }

    #[test]
    fn atomic_write_replaces_whole_file() {
        let folder = std::env::temp_dir().join(format!("yamuk_util_{}", std::process::id()));
        fs::create_dir_all(&folder).unwrap();
        let path = folder.join("cell.cdl");
        write_atomic(&path, b"first").unwrap();
        write_atomic(&path, b"second").unwrap();
        assert_eq!(fs::read_to_string(&path).unwrap(), "second");
        assert_eq!(fs::read_dir(&folder).unwrap().count(), 1);
        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn atomic_write_into_missing_folder_fails() {
        let path = std::env::temp_dir().join("yamuk_no_such_folder").join("cell.cdl");
        assert!(write_atomic(&path, b"x").is_err());
    }
}
