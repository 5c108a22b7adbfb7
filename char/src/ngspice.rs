use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

/// Runs one deck in its own folder, single-threaded, and returns the "ahvchar key=value" lines.
pub fn run(dir: &Path, deck: &str, osdi: &[PathBuf]) -> Result<Vec<BTreeMap<String, f64>>, String> {
    std::fs::create_dir_all(dir).map_err(|e| format!("cannot make {}: {e}", dir.display()))?;
    let mut init = String::from("set num_threads=1\n");
    for file in osdi {
        init.push_str(&format!("osdi '{}'\n", file.display()));
    }
    std::fs::write(dir.join(".spiceinit"), init).map_err(|e| e.to_string())?;
    std::fs::write(dir.join("job.sp"), deck).map_err(|e| e.to_string())?;
    let output = Command::new("ngspice")
        .args(["-b", "job.sp"])
        .current_dir(dir)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|e| format!("cannot start ngspice: {e}"))?;
    let mut text = String::from_utf8_lossy(&output.stdout).to_string();
    text.push_str(&String::from_utf8_lossy(&output.stderr));
    let _ = std::fs::write(dir.join("job.log"), &text);
    if !output.status.success() {
        return Err(format!("ngspice exited with {} (see {})", output.status, dir.join("job.log").display()));
    }
    parse(&text)
}

/// Reads ngspice's output: any error line fails, and every ahvchar line must hold numbers only.
pub fn parse(text: &str) -> Result<Vec<BTreeMap<String, f64>>, String> {
    if let Some(line) = text.lines().find(|l| l.to_ascii_lowercase().contains("error")) {
        return Err(format!("ngspice reported: {}", line.trim()));
    }
    let mut rows = Vec::new();
    for line in text.lines().filter(|l| l.starts_with("ahvchar ")) {
        let mut row = BTreeMap::new();
        for field in line["ahvchar ".len()..].split_whitespace() {
            let Some((key, value)) = field.split_once('=') else {
                return Err(format!("unreadable field {field:?} in {line:?}"));
            };
            let number: f64 = value.parse().map_err(|_| format!("measure {key} failed: {field:?}"))?;
            if !number.is_finite() {
                return Err(format!("measure {key} is not a number: {field:?}"));
            }
            row.insert(key.to_string(), number);
        }
        rows.push(row);
    }
    Ok(rows)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_measure_lines() {
        let rows = parse("Circuit: x\nahvchar load=0 d=1.5e-10 s=2e-11\nahvchar load=1 d=2e-10 s=3e-11\n").unwrap();
        assert_eq!(rows.len(), 2);
        assert_eq!(rows[1]["d"], 2e-10);
    }

    #[test]
    fn a_failed_measure_fails() {
        let e = parse("ahvchar load=0 d=$&d s=2e-11\n").unwrap_err();
        assert!(e.contains("measure d failed"), "{e}");
    }

    #[test]
    fn an_error_line_fails() {
        let e = parse("Error: measure  d  (TRIG) : out of interval\nahvchar d=1\n").unwrap_err();
        assert!(e.contains("out of interval"), "{e}");
    }

    #[test]
    fn garbled_output_fails() {
        assert!(parse("ahvchar load0 d=1\n").is_err());
        assert!(parse("ahvchar d=nan\n").is_err());
        assert!(parse("ahvchar d=1.2.3\n").is_err());
    }
}
