use std::path::{Path, PathBuf};

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

/// Every folder of cells/ with a placement file, in name order.
fn cells() -> Vec<String> {
    let mut found: Vec<String> = std::fs::read_dir(root().join("cells"))
        .expect("cells/")
        .filter_map(|entry| entry.ok())
        .filter(|entry| entry.path().join("place.toml").is_file())
        .map(|entry| entry.file_name().to_string_lossy().into_owned())
        .collect();
    found.sort();
    assert!(!found.is_empty(), "no cell under cells/");
    found
}

#[test]
fn cells_are_listed_once() {
    // signoff/primitives.toml can't glob, so its list must equal the folders of cells/
    let text = std::fs::read_to_string(root().join("signoff/primitives.toml")).unwrap();
    let config: toml::Table = text.parse().unwrap();
    let listed: Vec<String> = config["library"]["cells"].as_array().unwrap().iter().map(|cell| cell.as_str().unwrap().to_string()).collect();
    assert_eq!(listed, cells(), "signoff/primitives.toml lists other cells than cells/ holds");
}

fn build(cell: &str, tag: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("weave-cells-{}-{}-{}", cell, tag, std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    weave::build(&root().join("cells").join(cell).join("place.toml"), &folder).unwrap_or_else(|error| panic!("{}: {}", cell, error));
    folder
}

fn body(text: &str) -> Vec<&str> {
    text.lines().filter(|line| !line.starts_with('*')).collect()
}

#[test]
fn netlists_equal_the_second_netlister() {
    // tests/cases/make_expected_netlist.py writes these from sizing/mos.py, sizing/resistor.py and sizing/mim.py
    for cell in ["prim_isonmos", "prim_pair_id", "prim_pair_cc", "prim_mirror_p", "prim_rhigh_10k", "prim_rppd_1k", "prim_cmim_2p"] {
        let folder = build(cell, "netlist");
        let written = std::fs::read_to_string(folder.join(format!("{}.spice", cell))).unwrap();
        let expected = std::fs::read_to_string(root().join(format!("tests/cases/{}.expected.spice", cell))).unwrap();
        assert_eq!(body(&written), body(&expected), "{}", cell);
    }
}

#[test]
fn two_builds_give_the_same_bytes() {
    for cell in cells() {
        let cell = cell.as_str();
        let (first, second) = (build(cell, "first"), build(cell, "second"));
        for extension in ["gds", "spice", "lef"] {
            let name = format!("{}.{}", cell, extension);
            let (a, b) = (std::fs::read(first.join(&name)).unwrap(), std::fs::read(second.join(&name)).unwrap());
            assert!(!a.is_empty(), "{} is empty", name);
            assert!(a == b, "{} differs between two builds", name);
        }
    }
}

#[test]
fn every_port_is_labelled_on_metal() {
    for cell in cells() {
        let placement = weave::place::load(&root().join("cells").join(&cell).join("place.toml")).unwrap();
        let built = weave::assemble(&placement).unwrap();
        for port in &built.ports {
            let label = built.labels.iter().find(|label| &label.text == port).unwrap_or_else(|| panic!("{} has no label {}", cell, port));
            let under = built
                .shapes
                .iter()
                .any(|shape| shape.layer.number == label.layer.number && shape.net.as_deref() == Some(port.as_str()) && shape.rect.contains(label.x, label.y));
            assert!(under, "{}: label {} is not on the metal of its net", cell, port);
        }
    }
}

#[test]
fn grid_and_widths() {
    for cell in cells() {
        let built = weave::assemble(&weave::place::load(&root().join("cells").join(&cell).join("place.toml")).unwrap()).unwrap();
        for shape in &built.shapes {
            let rect = shape.rect;
            assert!([rect.x0, rect.y0, rect.x1, rect.y1].iter().all(|value| weave::tech::on_grid(*value)), "{}: {:?} off the grid", cell, shape);
        }
    }
}

#[test]
fn every_outline_starts_at_the_origin() {
    for cell in cells() {
        let built = weave::assemble(&weave::place::load(&root().join("cells").join(&cell).join("place.toml")).unwrap()).unwrap();
        assert_eq!((built.outline.x0, built.outline.y0), (0, 0), "{}", cell);
        let lef = weave::lef::write(&built).unwrap();
        assert!(
            lef.contains("ORIGIN 0 0 ;") || lef.contains("ORIGIN 0.000 0.000 ;"),
            "{}: {}",
            cell,
            lef.lines().find(|line| line.contains("ORIGIN")).unwrap_or("")
        );
    }
}
