mod common;

use std::path::{Path, PathBuf};

fn cases() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/place")
}

fn scratch(name: &str) -> PathBuf {
    common::scratch(&format!("reader-{}", name))
}

/// The build must fail at `file`:`line` in `entry` with `words`, and leave nothing behind.
fn refused(case: &str, file: &str, line: usize, entry: &str, words: &str) {
    common::refused_at(&cases().join(format!("{}.toml", case)), &scratch(case), &cases().join(file), line, entry, words);
}

fn built(case: &str) -> PathBuf {
    let folder = scratch(case);
    weave::build(&cases().join(format!("{}.toml", case)), &folder).unwrap_or_else(|error| panic!("{}: {}", case, error));
    folder
}

#[test]
fn unknown_key() {
    refused("unknown_key", "unknown_key.toml", 13, "primitive m1", "unknown field `colour`");
}

#[test]
fn missing_net() {
    refused("missing_net", "missing_net.toml", 14, "primitive m1", "missing net for pin g");
}

#[test]
fn unknown_net() {
    refused("unknown_net", "unknown_net.toml", 14, "primitive m1", "unknown net 'gate'");
}

#[test]
fn pin_used_by_two_nets() {
    refused("pin_two_nets", "pin_two_nets.toml", 16, "wire 1", "pin m1.g is on net g, so it can't also take net d");
}

#[test]
fn wire_end_off_every_pin() {
    refused("wire_off_pin", "wire_off_pin.toml", 16, "wire 1", "its end at (8, 0.9) lies on no pin");
}

#[test]
fn size_off_grid() {
    refused("off_grid", "off_grid.toml", 9, "primitive m1", "finger_width 2.0025 um is off the 5 nm grid");
}

#[test]
fn sizes_just_outside_the_kit() {
    refused("width_above", "width_above.toml", 9, "primitive m1", "finger_width 10.005 um is outside the kit's range 0.15 to 10 um");
    refused("length_below", "length_below.toml", 10, "primitive m1", "length 0.125 um is outside the kit's range 0.13 to 10 um");
    refused("fingers_above", "fingers_above.toml", 11, "primitive m1", "fingers 101 is outside the kit's range 1 to 100");
}

#[test]
fn sizes_at_the_kit_limits_build() {
    built("fingers_inside");
    built("length_inside");
}

#[test]
fn odd_fingers_beside_dummies() {
    refused("odd_fingers", "odd_fingers.toml", 11, "primitive m1", "odd finger count");
}

#[test]
fn overlapping_outlines() {
    refused("overlap", "overlap.toml", 16, "primitive m2", "its outline overlaps the outline of m1");
}

#[test]
fn missing_sizes_file() {
    refused("missing_file", "missing_file.toml", 3, "top level", "cannot read");
}

#[test]
fn missing_placement_file() {
    let folder = scratch("absent");
    let error = weave::build(&cases().join("absent.toml"), &folder).expect_err("absent").to_string();
    assert!(error.contains("absent.toml:0: file: cannot read it"), "{}", error);
    assert!(!folder.exists());
}

#[test]
fn made_up_kit() {
    refused("nokit", "nokit.toml", 3, "top level", "unknown kit 'nokit'");
}

#[test]
fn garbled_toml() {
    refused("garbled", "garbled.toml", 12, "primitive m1", "missing comma between array elements");
}

#[test]
fn size_in_both_files() {
    refused("sizes_twice", "sizes_twice.toml", 12, "primitive m1", "fingers is given here and in the sizes file");
}

#[test]
fn sizes_for_an_unplaced_primitive() {
    refused("sizes_stranger", "sizes_stranger.sizes.toml", 2, "sizes m2", "no primitive of this name is placed");
}

#[test]
fn sizes_file_off_grid() {
    refused("sizes_off_grid", "sizes_off_grid.sizes.toml", 3, "primitive m1", "length 0.1333 um is off the 5 nm grid");
}

#[test]
fn sizes_file_is_read() {
    let folder = built("sizes_ok");
    let netlist = std::fs::read_to_string(folder.join("case_sizes_ok.spice")).unwrap();
    // the sizes file gives 4 fingers of 1 um: one line per finger, each 1 um wide
    for finger in 1..=4 {
        assert!(netlist.contains(&format!("Xm1_f{} d g s b sg13_lv_nmos w=1u l=0.13u ng=1 ", finger)), "{}", netlist);
    }
    assert!(!netlist.contains("Xm1_f5"), "{}", netlist);
}

#[test]
fn wire_between_pins_gets_vias() {
    let folder = built("wire_ok");
    let cell = weave::assemble(&weave::place::load(&cases().join("wire_ok.toml")).unwrap()).unwrap();
    let vias = cell.shapes.iter().filter(|shape| shape.layer == weave::tech::VIA1 && shape.rect.y0 < 1100).count();
    assert_eq!(vias, 2, "one Via1 at each end of the wire");
    assert!(folder.join("case_wire_ok.gds").exists());
}

#[test]
fn wire_across_another_net() {
    refused("wire_short", "wire_short.toml", 16, "wire 1", "it crosses metal of net s on Metal1, a short");
}

#[test]
fn port_on_no_pin() {
    refused("port_unused", "port_unused.toml", 3, "top level", "port x is on no pin");
}

#[test]
fn rings_build_around_their_primitives() {
    let folder = built("ring_ok");
    let netlist = std::fs::read_to_string(folder.join("case_ring_ok.spice")).unwrap();
    // the rings are ties, so the netlist holds only the array's fingers and dummies
    assert_eq!(netlist.lines().filter(|line| line.starts_with('X')).count(), 10, "{}", netlist);
    let placement = weave::place::load(&cases().join("ring_ok.toml")).unwrap();
    let cell = weave::assemble(&placement).unwrap();
    let array = weave::assemble(&weave::place::load(&cases().join("wire_ok.toml")).unwrap()).unwrap().outline;
    assert!(cell.outline.width() > array.width() && cell.outline.height() > array.height(), "the rings lie around the array");
    for port in ["b", "vdd"] {
        assert!(cell.labels.iter().any(|label| label.text == port), "port {} has no label", port);
    }
}

#[test]
fn ring_without_around() {
    refused("ring_no_around", "ring_no_around.toml", 17, "primitive guard", "a substrate_ring needs around, the primitives it encloses");
}

#[test]
fn ring_around_an_unplaced_primitive() {
    refused("ring_unplaced", "ring_unplaced.toml", 19, "primitive guard", "around names m9, which is not placed above this ring");
}

#[test]
fn ring_with_origin() {
    refused("ring_origin", "ring_origin.toml", 20, "primitive guard", "a substrate_ring takes no origin or orientation: it is drawn around m1");
}

#[test]
fn ring_with_sizes() {
    refused("ring_sizes", "ring_sizes.toml", 20, "primitive guard", "unknown key 'fingers': a substrate_ring has no sizes");
}

#[test]
fn substrate_ring_with_nbulay() {
    refused("ring_nbulay", "ring_nbulay.toml", 20, "primitive guard", "unknown key 'nbulay': only an isolation_ring takes it");
}

#[test]
fn array_with_around() {
    refused("mos_around", "mos_around.toml", 13, "primitive m1", "unknown key 'around': mos_array takes it only for a ring");
}

#[test]
fn array_over_a_ring() {
    refused("ring_overlap", "ring_overlap.toml", 22, "primitive m2", "its outline overlaps the outline of guard");
}

#[test]
fn pair_and_mirror_patterns_that_build() {
    built("pair_id_ok");
    built("pair_cc_ok");
    built("mirror_ok");
}

#[test]
fn pair_with_unequal_units() {
    refused("pair_unequal", "pair_unequal.toml", 12, "primitive m1", "unequal unit counts: A has 3 units and B 2");
    refused("pair_cc_unequal", "pair_cc_unequal.toml", 12, "primitive m1", "unequal unit counts: A has 4 units and B 2");
}

#[test]
fn common_centroid_pattern_that_is_not_symmetric() {
    refused("pair_cc_asymmetric", "pair_cc_asymmetric.toml", 12, "primitive m1", "ABBA over BAAB is not symmetric");
    refused("pair_cc_one_row", "pair_cc_one_row.toml", 12, "primitive m1", "a common-centroid pattern is two rows");
}

#[test]
fn interdigitated_pattern_that_does_not_alternate() {
    refused("pair_id_adjacent", "pair_id_adjacent.toml", 12, "primitive m1", "AABB is not interdigitated");
}

#[test]
fn pair_keys_and_sizes_it_refuses() {
    refused("pair_letter", "pair_letter.toml", 12, "primitive m1", "pattern row 'ABAC' holds 'C'");
    refused("pair_fingers", "pair_fingers.toml", 14, "primitive m1", "unknown key 'fingers': a pair counts its fingers from pattern");
    refused("pair_width_odd", "pair_width_odd.toml", 9, "primitive m1", "finger_width 2.005 um is off the 10 nm grid");
    refused("mirror_interdigitated", "mirror_interdigitated.toml", 13, "primitive m1", "unknown arrangement 'interdigitated': a mirror is common_centroid");
}

#[test]
fn strips_and_banks_at_the_kit_limits_build() {
    for case in ["rppd_ok", "rhigh_ok", "bank_ok"] {
        let folder = built(case);
        assert!(folder.join(format!("case_{}.gds", case)).exists(), "{}", case);
    }
}

#[test]
fn strip_narrower_than_the_kit() {
    refused("rppd_narrow", "rppd_narrow.toml", 8, "primitive r1", "width 0.495 um is below the kit's minimum rppd_minW (0.5 um)");
    refused("rhigh_narrow", "rhigh_narrow.toml", 8, "primitive r1", "width 0.495 um is below the kit's minimum rhigh_minW (0.5 um)");
    refused("rhigh_short", "rhigh_short.toml", 9, "primitive r1", "length 0.955 um is below the kit's minimum rhigh_minL (0.96 um)");
}

#[test]
fn strip_length_off_the_grid() {
    refused("rppd_off_grid", "rppd_off_grid.toml", 9, "primitive r1", "length 3.5025 um is off the 5 nm grid");
}

#[test]
fn strip_keys_it_refuses() {
    refused("rppd_no_connection", "rppd_no_connection.toml", 6, "primitive r1", "connection is missing: series or parallel");
    refused("rppd_fingers", "rppd_fingers.toml", 13, "primitive r1", "unknown key 'fingers': a resistor strip has no such key");
}

#[test]
fn bank_with_no_units() {
    refused("bank_no_rows", "bank_no_rows.toml", 10, "primitive c1", "rows 0 leaves the bank with no unit");
    refused("bank_no_columns", "bank_no_columns.toml", 11, "primitive c1", "columns 0 leaves the bank with no unit");
}

#[test]
fn bank_unit_outside_the_kit() {
    refused("bank_small", "bank_small.toml", 8, "primitive c1", "width 6.995 um is below the kit's smallest MIM unit, rfcmim_minLW (7 um)");
    refused("bank_large", "bank_large.toml", 8, "primitive c1", "above the kit's largest MIM area, 5625 um2");
    refused("bank_off_grid", "bank_off_grid.toml", 8, "primitive c1", "width 10.0025 um is off the 5 nm grid");
    refused("bank_dummies", "bank_dummies.toml", 12, "primitive c1", "unknown key 'dummies': a cmim_bank draws no dummy units yet");
}
