//! Cells placed in cells (kind `cell`): the reader's refusals, the X line and the stand-alone netlist, the GDS
//! references and the LEF of the flattened metal.

mod common;

use std::path::{Path, PathBuf};

use gds21::{GdsElement, GdsLibrary};
use weave::geom::{Orientation, Rect};

fn cells() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/place/cells")
}

fn placement(cell: &str) -> PathBuf {
    cells().join(cell).join("place.toml")
}

fn scratch(name: &str) -> PathBuf {
    common::scratch(&format!("hierarchy-{}", name))
}

/// The build of `cell` must fail in `file` (a cell's placement file) at `line` in `entry` with `words`, and leave
/// nothing behind.
fn refused(cell: &str, file: &str, line: usize, entry: &str, words: &str) {
    common::refused_at(&placement(cell), &scratch(cell), &placement(file), line, entry, words);
}

#[test]
fn a_cycle_is_refused_where_it_closes() {
    refused("cycle_a", "cycle_b", 15, "primitive back", "a cycle: cycle_a places cycle_b places cycle_a");
    refused("self_place", "self_place", 15, "primitive again", "a cycle: self_place places self_place");
}

#[test]
fn an_unknown_or_misnamed_cell_is_refused() {
    refused("unknown_cell", "unknown_cell", 8, "primitive l1", "unknown cell 'nosuchcell': no placement file at");
    refused("wrong_name", "wrong_name", 8, "primitive l1", "is the placement file of cell other, not of misnamed");
    refused("cell_no_name", "cell_no_name", 7, "primitive l1", "cell is missing");
    refused("cell_key_on_mos", "cell_key_on_mos", 8, "primitive m9", "unknown key 'cell': mos_array takes it only for kind cell");
}

#[test]
fn a_port_map_that_misses_repeats_or_invents_a_port_is_refused() {
    refused("port_missing", "port_missing", 10, "primitive l1", "missing net for port b of leaf");
    refused("port_unknown", "port_unknown", 10, "primitive l1", "unknown port 'x': leaf has the ports d, g, s, b");
    refused("port_twice", "port_twice", 10, "primitive l1", "duplicate key");
}

#[test]
fn a_size_on_a_placed_cell_is_refused() {
    refused("cell_sizes", "cell_sizes", 9, "primitive l1", "unknown key 'fingers': a placed cell takes its devices and sizes from its own placement file");
}

#[test]
fn overlapping_outlines_are_refused() {
    refused("overlap_cells", "overlap_cells", 13, "primitive l2", "its outline overlaps the outline of l1");
    refused("overlap_primitive", "overlap_primitive", 16, "primitive l1", "its outline overlaps the outline of m9");
}

#[test]
fn a_wire_across_a_placed_cells_metal_is_a_short() {
    // the gate wire on Metal1 runs through the right side of l1's body ring, which is on port b
    refused("top_short", "top_short", 20, "wire 1", "it crosses metal of net b on Metal1, a short");
}

fn built(cell: &str, tag: &str) -> (PathBuf, weave::Cell) {
    let folder = scratch(&format!("{}-{}", cell, tag));
    let built = weave::build(&placement(cell), &folder).unwrap_or_else(|error| panic!("{}: {}", cell, error));
    (folder, built)
}

#[test]
fn the_netlist_places_the_child_by_an_x_line_and_holds_its_subcircuit_first() {
    let (folder, _) = built("top_ok", "netlist");
    let text = std::fs::read_to_string(folder.join("top_ok.spice")).unwrap();
    let lines: Vec<&str> = text.lines().filter(|line| !line.starts_with('*')).collect();
    let leaf = weave::build(&placement("leaf"), &scratch("leaf-netlist")).unwrap();
    let leaf_text = weave::netlist::write(&leaf);
    let leaf_lines: Vec<&str> = leaf_text.lines().filter(|line| !line.starts_with('*')).collect();
    assert_eq!(&lines[..leaf_lines.len()], &leaf_lines[..], "the leaf's subcircuit comes first, as the leaf's own netlist writes it");
    assert_eq!(
        &lines[leaf_lines.len()..],
        &[".subckt top_ok d1 d2 g1 g2 s b", "Xl1 d1 g1 s b leaf", "Xl2 d2 g2 s b leaf", ".ends top_ok"],
        "one X line per placed cell, its ports in the leaf's order"
    );
}

/// The boxes of every boundary of a GDS structure, with the referenced structures flattened: reflect about x,
/// turn counter-clockwise, shift.
fn flatten(library: &GdsLibrary, name: &str) -> Vec<(i16, Rect)> {
    let structure = library.structs.iter().find(|one| one.name == name).unwrap_or_else(|| panic!("no structure {}", name));
    let mut found = Vec::new();
    for element in &structure.elems {
        match element {
            GdsElement::GdsBoundary(boundary) => {
                let xs: Vec<i64> = boundary.xy.iter().map(|point| point.x as i64).collect();
                let ys: Vec<i64> = boundary.xy.iter().map(|point| point.y as i64).collect();
                found.push((
                    boundary.layer,
                    Rect::new(*xs.iter().min().unwrap(), *ys.iter().min().unwrap(), *xs.iter().max().unwrap(), *ys.iter().max().unwrap()),
                ));
            }
            GdsElement::GdsStructRef(reference) => {
                let (reflected, angle) = reference.strans.as_ref().map_or((false, 0.0), |strans| (strans.reflected, strans.angle.unwrap_or(0.0)));
                let turn = |x: i64, y: i64| {
                    let y = if reflected { -y } else { y };
                    let (x, y) = match angle as i64 {
                        0 => (x, y),
                        90 => (-y, x),
                        180 => (-x, -y),
                        270 => (y, -x),
                        other => panic!("angle {}", other),
                    };
                    (x + reference.xy.x as i64, y + reference.xy.y as i64)
                };
                for (layer, rect) in flatten(library, &reference.name) {
                    let (ax, ay) = turn(rect.x0, rect.y0);
                    let (bx, by) = turn(rect.x1, rect.y1);
                    found.push((layer, Rect::new(ax, ay, bx, by)));
                }
            }
            _ => {}
        }
    }
    found
}

#[test]
fn the_gds_references_the_child_and_flattens_to_the_cells_flat_shapes() {
    let (folder, cell) = built("top_ok", "gds");
    let library = GdsLibrary::load(folder.join("top_ok.gds")).unwrap();
    let names: Vec<&str> = library.structs.iter().map(|one| one.name.as_str()).collect();
    assert_eq!(names, ["leaf", "top_ok"], "one structure per cell, the placed one first");
    let top = library.structs.iter().find(|one| one.name == "top_ok").unwrap();
    let references: Vec<_> =
        top.elems.iter().filter_map(|element| if let GdsElement::GdsStructRef(reference) = element { Some(reference) } else { None }).collect();
    assert_eq!(references.len(), 2);
    assert!(references[0].strans.is_none(), "l1 is placed R0");
    let mirrored = references[1].strans.as_ref().expect("l2 is placed MY");
    assert!(mirrored.reflected && mirrored.angle == Some(180.0), "MY is a reflection about x and a half turn");

    let mut from_gds = flatten(&library, "top_ok");
    let mut expected: Vec<(i16, Rect)> = cell.flat_shapes().iter().map(|shape| (shape.layer.number, shape.rect)).collect();
    from_gds.sort();
    expected.sort();
    assert_eq!(from_gds, expected);
    // l2 sits mirrored with its outline's lower left at x 6 um, so its body pin lies to the right of l1's
    let leaf = weave::assemble(&weave::place::load(&placement("leaf")).unwrap()).unwrap();
    assert_eq!(cell.outline, Rect::new(0, 0, 6000 + leaf.outline.width(), leaf.outline.height()));
}

#[test]
fn every_orientation_maps_to_the_gds_transform_that_turns_a_point_alike() {
    for orientation in
        [Orientation::R0, Orientation::R90, Orientation::R180, Orientation::R270, Orientation::MX, Orientation::MY, Orientation::MXR90, Orientation::MYR90]
    {
        let (reflected, angle) = weave::gds::strans(orientation);
        let (x, y) = (3, 7);
        let y_reflected = if reflected { -y } else { y };
        let turned = match angle as i64 {
            0 => (x, y_reflected),
            90 => (-y_reflected, x),
            180 => (-x, -y_reflected),
            270 => (y_reflected, -x),
            other => panic!("angle {}", other),
        };
        assert_eq!(turned, orientation.point(x, y), "{:?}", orientation);
    }
}

#[test]
fn the_lef_takes_the_placed_cells_metal_under_the_parents_ports() {
    let (folder, cell) = built("top_ok", "lef");
    let lef = std::fs::read_to_string(folder.join("top_ok.lef")).unwrap();
    // every Metal1 and Metal2 shape of both leaves is under a pin or the obstruction
    let metal = cell.flat_shapes().iter().filter(|shape| weave::tech::metal_of(shape.layer).is_some()).count();
    let rects = lef.lines().filter(|line| line.trim_start().starts_with("RECT")).count();
    assert!(rects > 0 && rects <= metal, "{} rects for {} metal shapes", rects, metal);
    for port in ["d1", "d2", "g1", "g2", "s", "b"] {
        assert!(lef.contains(&format!("PIN {}", port)), "no PIN {}", port);
    }
    // the leaf's drain is on d1 in l1 and on d2 in l2, so each is a pin of its own with metal under it
    let d2 = lef.split("PIN d2").nth(1).unwrap().split("END d2").next().unwrap();
    assert!(d2.contains("RECT"), "PIN d2 has no metal");
}

#[test]
fn two_builds_give_the_same_bytes() {
    let (first, _) = built("top_ok", "first");
    let second = scratch("top_ok_again");
    weave::build(&placement("top_ok"), &second).unwrap();
    for extension in ["gds", "spice", "lef"] {
        let name = format!("top_ok.{}", extension);
        assert_eq!(std::fs::read(first.join(&name)).unwrap(), std::fs::read(second.join(&name)).unwrap(), "{}", name);
    }
}
