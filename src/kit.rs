// ============================================================================
// kit.rs : ASAP7 kit paths and the ngspice line conversion
// ============================================================================

use anyhow::{bail, Context, Result};
use std::fs;
use std::path::{Path, PathBuf};

#[derive(Clone, Debug)]
pub struct Kit {
    pub pdk_root: PathBuf,
    pub flow_home: PathBuf,
}

impl Kit {
    pub fn from_env() -> Result<Kit> {
        let pdk_root = std::env::var("PDK_ROOT").context("PDK_ROOT is not set")?;
        let flow_home = std::env::var("FLOW_HOME").context("FLOW_HOME is not set")?;
        Kit::new(Path::new(&pdk_root), Path::new(&flow_home))
    }

    pub fn new(pdk_root: &Path, flow_home: &Path) -> Result<Kit> {
        let kit = Kit { pdk_root: pdk_root.to_path_buf(), flow_home: flow_home.to_path_buf() };
        let asap7 = kit.pdk_root.join("asap7");
        if !asap7.is_dir() {
            bail!("kit asap7 not found: {} is not a folder", asap7.display());
        }
        let platform = kit.flow_home.join("platforms/asap7");
        if !platform.is_dir() {
            bail!("flow platform asap7 not found: {} is not a folder", platform.display());
        }
        Ok(kit)
    }

    pub fn netlist(&self, flavour: &str) -> PathBuf {
        self.pdk_root.join(format!("asap7/netlist/asap7sc7p5t_28_{flavour}.sp"))
    }

    pub fn model_card(&self, corner: &str) -> PathBuf {
        self.pdk_root.join(format!("asap7/models/ngspice/7nm_{}.pm", corner.to_uppercase()))
    }

    pub fn osdi(&self) -> PathBuf {
        self.pdk_root.join("asap7/models/osdi/bsimcmg.osdi")
    }

    pub fn lef(&self, flavour: &str) -> PathBuf {
        self.flow_home.join(format!("platforms/asap7/lef/asap7sc7p5t_28_{flavour}_1x_220121a.lef"))
    }

    pub fn require(&self, path: &Path) -> Result<()> {
        if !path.is_file() {
            bail!("kit file {} is missing", path.display());
        }
        Ok(())
    }
}

// ----------------------------------------------------------------------------
// Line conversion for ngspice
// ----------------------------------------------------------------------------

// The OSDI BSIM-CMG instances must start with N, and W= is dropped because the
// model takes its width from nfin. Extraction annotations ($X=, $layer=) are
// removed, and a continuation line left empty by that is dropped.
pub fn convert_line(line: &str) -> Option<String> {
    let mut text = match line.find(" $") {
        Some(at) => line[..at].trim_end().to_string(),
        None => line.trim_end().to_string(),
    };
    if text.starts_with('$') {
        text.clear();
    }
    if text.trim() == "+" || (text.is_empty() && line.starts_with('+')) {
        return None;
    }
    let first = text.chars().next();
    if matches!(first, Some('M') | Some('m')) {
        let kept: Vec<&str> = text
            .split_whitespace()
            .filter(|field| !field.to_ascii_uppercase().starts_with("W="))
            .collect();
        text = format!("N{}", kept.join(" "));
    }
    Some(text)
}

// ngspice solves a DC point for absolute node voltages, so at a node with
// one of the kit's 1e-5 ohm pieces one rounding step of the voltage is
// 1.5e-11 A of KCL error, as large as the leakage through a floating stack
// net. SDFHx1's net 14 then sat 9 mV low and its leakage read 5% low in
// four states. The leakage decks therefore include a copy in which every
// resistor below this value is raised to it, which moves no node by more
// than 1e-12 V at leakage currents.
pub const DC_MIN_OHM: f64 = 1e-3;

// A resistor line with its value raised to DC_MIN_OHM where below it
pub fn condition_for_dc(line: &str) -> Result<String> {
    let fields: Vec<&str> = line.split_whitespace().collect();
    if !matches!(line.chars().next(), Some('r') | Some('R')) || fields.len() < 4 {
        return Ok(line.to_string());
    }
    let value: f64 = fields[3].parse().map_err(|_| anyhow::anyhow!("resistor value `{}` cannot be read: `{line}`", fields[3]))?;
    if !(value > 0.0 && value.is_finite()) {
        bail!("resistor of {value} ohm: `{line}`");
    }
    if value >= DC_MIN_OHM {
        return Ok(line.to_string());
    }
    let mut raised: Vec<String> = fields.iter().map(|f| f.to_string()).collect();
    raised[3] = format!("{DC_MIN_OHM:e}");
    Ok(raised.join(" "))
}

// Name of the copy that the DC decks include
pub fn dc_netlist(target: &Path) -> PathBuf {
    target.with_extension("dc.sp")
}

pub fn convert_netlist(source: &Path, target: &Path) -> Result<()> {
    let text = fs::read_to_string(source)
        .with_context(|| format!("cannot read kit netlist {}", source.display()))?;
    let mut out = String::with_capacity(text.len());
    let mut dc = String::with_capacity(text.len());
    out.push_str(&format!("* {} converted for ngspice by charge-ledger\n", source.display()));
    dc.push_str(&format!("* {} converted for ngspice DC points by charge-ledger, resistors below {DC_MIN_OHM:e} ohm raised to it\n", source.display()));
    for line in text.lines() {
        if let Some(converted) = convert_line(line) {
            dc.push_str(&condition_for_dc(&converted).with_context(|| format!("in {}", source.display()))?);
            dc.push('\n');
            out.push_str(&converted);
            out.push('\n');
        }
    }
    if let Some(parent) = target.parent() {
        fs::create_dir_all(parent)?;
    }

    // Every job converts the netlist when it opens, while other jobs may be
    // reading it in ngspice, so the new copy is written under a name of this
    // process and renamed over the old one instead of truncating it.
    for (path, text) in [(target.to_path_buf(), out), (dc_netlist(target), dc)] {
        let temporary = path.with_extension(format!("sp.{}.part", std::process::id()));
        fs::write(&temporary, text).with_context(|| format!("cannot write {}", temporary.display()))?;
        fs::rename(&temporary, &path).with_context(|| format!("cannot rename {} to {}", temporary.display(), path.display()))?;
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn device_line_is_renamed_and_loses_width() {
        let line = "M0 VSS N_M0_g N_M0_s VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071 $Y=0.027";
        assert_eq!(
            convert_line(line).unwrap(),
            "NM0 VSS N_M0_g N_M0_s VSS nmos_rvt L=2e-08 nfin=2"
        );
    }

    #[test]
    fn dc_copy_raises_only_the_smallest_resistors() {
        assert_eq!(condition_for_dc("r17 2 10 1e-05").unwrap(), "r17 2 10 1e-3");
        assert_eq!(condition_for_dc("r2 14 15 0.00099").unwrap(), "r2 14 15 1e-3");
        assert_eq!(condition_for_dc("r3 4 14 0.001").unwrap(), "r3 4 14 0.001");
        assert_eq!(condition_for_dc("r1 16 15 1.92382").unwrap(), "r1 16 15 1.92382");
        assert_eq!(condition_for_dc("NM0 VSS g s VSS nmos_rvt L=2e-08 nfin=2").unwrap(), "NM0 VSS g s VSS nmos_rvt L=2e-08 nfin=2");
        assert!(condition_for_dc("r4 1 2 1x").is_err());
        assert!(condition_for_dc("r5 1 2 -1.0").is_err());
        assert_eq!(dc_netlist(Path::new("/b/kit/asap7sc7p5t_28_R.sp")), Path::new("/b/kit/asap7sc7p5t_28_R.dc.sp"));
    }

    #[test]
    fn wrong_kit_is_named() {
        let error = Kit::new(Path::new("/tmp/nokit"), Path::new("/tmp")).unwrap_err().to_string();
        assert!(error.contains("/tmp/nokit/asap7"), "{error}");
    }

    #[test]
    fn missing_kit_file_is_named() {
        let kit = Kit { pdk_root: "/tmp/nokit".into(), flow_home: "/tmp/nokit".into() };
        let error = kit.require(&kit.netlist("R")).unwrap_err().to_string();
        assert!(error.contains("asap7sc7p5t_28_R.sp"), "{error}");
        assert!(convert_netlist(&kit.netlist("R"), Path::new("/tmp/nokit-out.sp")).is_err());
    }

    // install.sh lists the Debian packages it would install for the tools
    // missing from PATH; iverilog is one of them
    fn listed_missing(with_iverilog: bool) -> String {
        let bin = std::env::temp_dir().join(format!("charge-ledger-install-{}-{with_iverilog}", std::process::id()));
        std::fs::create_dir_all(&bin).unwrap();
        let mut tools = vec!["gzip", "rsync", "gawk", "cargo", "dirname"];
        if with_iverilog {
            tools.push("iverilog");
        }
        for tool in tools {
            let stub = bin.join(tool);
            let body = if tool == "dirname" { "#!/bin/sh\necho \"${1%/*}\"\n" } else { "#!/bin/sh\nexit 0\n" };
            std::fs::write(&stub, body).unwrap();
            std::process::Command::new("chmod").arg("+x").arg(&stub).status().unwrap();
        }
        let script = Path::new(env!("CARGO_MANIFEST_DIR")).join("scripts/install.sh");
        let output = std::process::Command::new("/bin/bash")
            .arg(&script)
            .env("PATH", &bin)
            .env("INSTALL_LIST_MISSING", "1")
            .output()
            .unwrap();
        assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
        String::from_utf8_lossy(&output.stdout).trim().to_string()
    }

    #[test]
    fn install_takes_iverilog_from_debian_when_missing() {
        assert_eq!(listed_missing(false), "iverilog");
        assert_eq!(listed_missing(true), "");
    }

    #[test]
    fn conversion_never_rewrites_a_netlist_in_place() {
        let source = std::env::temp_dir().join(format!("charge-ledger-kit-source-{}.sp", std::process::id()));
        let target = std::env::temp_dir().join(format!("charge-ledger-kit-target-{}.sp", std::process::id()));
        fs::write(&source, "M0 d g s b nmos_rvt L=2e-08 W=5.4e-08 nfin=2\n").unwrap();
        fs::write(&target, "* copy a reader has open\n").unwrap();
        let mut reader = fs::File::open(&target).unwrap();
        convert_netlist(&source, &target).unwrap();

        // open reader keeps the old copy whole
        let mut seen = String::new();
        std::io::Read::read_to_string(&mut reader, &mut seen).unwrap();
        assert_eq!(seen, "* copy a reader has open\n");
        assert!(fs::read_to_string(&target).unwrap().contains("NM0 d g s b nmos_rvt L=2e-08 nfin=2"));
        let _ = fs::remove_file(&source);
        let _ = fs::remove_file(&target);
    }

    #[test]
    fn annotations_and_bare_continuations_go() {
        assert_eq!(convert_line("r1 8 25 3.22357 $w=2.2e-08 $l=3.05e-08").unwrap(), "r1 8 25 3.22357");
        assert!(convert_line("+ $X=0.108 $Y=0.2125 $X2=0.108 $Y2=0.182").is_none());
        assert_eq!(convert_line("c1 1 vss 0.004f").unwrap(), "c1 1 vss 0.004f");
    }
}
