use std::collections::BTreeMap;
use std::fmt;
use std::path::{Path, PathBuf};

use serde::Deserialize;
use toml::Spanned;

use crate::geom::Orientation;
use crate::prim::{self, Arrangement, IsolatedNmos, IsolationRing, Letter, MosArray, Pair, Params, SubstrateRing};
use crate::tech::{self, Kit};

/// An error in a placement or sizes file, with where it stands.
#[derive(Debug, Clone, PartialEq)]
pub struct PlaceError {
    pub file: PathBuf,
    pub line: usize,
    pub entry: String,
    pub message: String,
}

impl fmt::Display for PlaceError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}:{}: {}: {}", self.file.display(), self.line, self.entry, self.message)
    }
}

impl std::error::Error for PlaceError {}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawPlacement {
    cell: Spanned<String>,
    #[serde(default = "default_kit")]
    kit: Spanned<String>,
    ports: Spanned<Vec<String>>,
    #[serde(default)]
    nets: Option<Spanned<Vec<String>>>,
    #[serde(default)]
    sizes: Option<Spanned<String>>,
    #[serde(default)]
    primitive: Vec<Spanned<RawPrimitive>>,
    #[serde(default)]
    wire: Vec<Spanned<RawWire>>,
}

fn default_kit() -> Spanned<String> {
    Spanned::new(0..0, "ihp-sg13g2".to_string())
}

#[derive(Deserialize, Clone)]
#[serde(deny_unknown_fields)]
struct RawPrimitive {
    name: Spanned<String>,
    kind: Spanned<String>,
    #[serde(default)]
    device: Option<Spanned<String>>,
    #[serde(default)]
    finger_width: Option<Spanned<f64>>,
    #[serde(default)]
    length: Option<Spanned<f64>>,
    #[serde(default)]
    fingers: Option<Spanned<i64>>,
    #[serde(default)]
    dummies: Option<Spanned<i64>>,
    #[serde(default)]
    origin: Option<Spanned<[f64; 2]>>,
    #[serde(default)]
    orientation: Option<Spanned<String>>,
    #[serde(default)]
    around: Option<Spanned<Vec<String>>>,
    #[serde(default)]
    nbulay: Option<Spanned<bool>>,
    #[serde(default)]
    arrangement: Option<Spanned<String>>,
    #[serde(default)]
    pattern: Option<Spanned<Vec<String>>>,
    #[serde(default)]
    width: Option<Spanned<f64>>,
    #[serde(default)]
    strips: Option<Spanned<i64>>,
    #[serde(default)]
    connection: Option<Spanned<String>>,
    #[serde(default)]
    rows: Option<Spanned<i64>>,
    #[serde(default)]
    columns: Option<Spanned<i64>>,
    /// the placed cell, for kind `cell`
    #[serde(default)]
    cell: Option<Spanned<String>>,
    nets: Spanned<BTreeMap<String, Spanned<String>>>,
}

impl RawPrimitive {
    /// The passive keys that this entry gives, with where each stands.
    fn passive_keys(&self) -> [(&'static str, Option<usize>); 5] {
        [
            ("width", self.width.as_ref().map(|value| value.span().start)),
            ("strips", self.strips.as_ref().map(|value| value.span().start)),
            ("connection", self.connection.as_ref().map(|value| value.span().start)),
            ("rows", self.rows.as_ref().map(|value| value.span().start)),
            ("columns", self.columns.as_ref().map(|value| value.span().start)),
        ]
    }

    /// The MOS keys that this entry gives, with where each stands.
    fn mos_keys(&self) -> [(&'static str, Option<usize>); 8] {
        [
            ("device", self.device.as_ref().map(|value| value.span().start)),
            ("finger_width", self.finger_width.as_ref().map(|value| value.span().start)),
            ("fingers", self.fingers.as_ref().map(|value| value.span().start)),
            ("arrangement", self.arrangement.as_ref().map(|value| value.span().start)),
            ("pattern", self.pattern.as_ref().map(|value| value.span().start)),
            ("around", self.around.as_ref().map(|value| value.span().start)),
            ("nbulay", self.nbulay.as_ref().map(|value| value.span().start)),
            ("dummies", self.dummies.as_ref().map(|value| value.span().start)),
        ]
    }
}

/// The first of `keys` that an entry gives, as an error that says which kinds take it.
fn refuse_keys(source: &Source, label: &str, keys: &[(&'static str, Option<usize>)], reason: &str) -> Result<(), PlaceError> {
    match keys.iter().find_map(|(key, at)| at.map(|at| (key, at))) {
        Some((key, at)) => Err(source.error(at, label, format!("unknown key '{}': {}", key, reason))),
        None => Ok(()),
    }
}

#[derive(Deserialize, Clone)]
#[serde(deny_unknown_fields)]
struct RawWire {
    net: Spanned<String>,
    layer: Spanned<String>,
    width: Spanned<f64>,
    path: Spanned<Vec<[f64; 2]>>,
}

#[derive(Deserialize, Clone, Default)]
#[serde(deny_unknown_fields)]
struct RawSizes {
    #[serde(default)]
    finger_width: Option<Spanned<f64>>,
    #[serde(default)]
    length: Option<Spanned<f64>>,
    #[serde(default)]
    fingers: Option<Spanned<i64>>,
    #[serde(default)]
    dummies: Option<Spanned<i64>>,
}

#[derive(Clone, Debug)]
pub struct Primitive {
    pub name: String,
    pub line: usize,
    pub params: Params,
    pub origin: (i64, i64),
    pub orientation: Orientation,
    /// pin name to net name
    pub nets: BTreeMap<String, String>,
}

#[derive(Clone, Debug)]
pub struct Wire {
    pub line: usize,
    pub index: usize,
    pub net: String,
    pub metal: &'static tech::Metal,
    pub width: i64,
    pub path: Vec<(i64, i64)>,
}

/// Another cell placed in this one (kind `cell`), with its own placement read from
/// `<folder of this file>/../<cell>/place.toml`.
#[derive(Clone, Debug)]
pub struct Child {
    pub name: String,
    pub line: usize,
    pub placement: Box<Placement>,
    pub origin: (i64, i64),
    pub orientation: Orientation,
    /// the child's port to the net of this cell
    pub nets: BTreeMap<String, String>,
}

#[derive(Clone, Debug)]
pub struct Placement {
    pub file: PathBuf,
    pub cell: String,
    pub ports: Vec<String>,
    pub nets: Vec<String>,
    pub primitives: Vec<Primitive>,
    pub children: Vec<Child>,
    pub wires: Vec<Wire>,
    pub ports_line: usize,
    pub nets_line: usize,
}

/// The keys of a primitive entry that a placed cell does not take, with where each stands.
fn primitive_keys(item: &RawPrimitive) -> Vec<(&'static str, Option<usize>)> {
    let mut keys = vec![("length", item.length.as_ref().map(|value| value.span().start))];
    keys.extend(item.mos_keys());
    keys.extend(item.passive_keys());
    keys
}

/// The placement file of a cell placed by the file at `parent`: a sibling folder named after the cell.
fn child_file(parent: &Path, cell: &str) -> PathBuf {
    parent.parent().and_then(Path::parent).unwrap_or(Path::new(".")).join(cell).join("place.toml")
}

struct Source {
    path: PathBuf,
    text: String,
}

impl Source {
    fn line(&self, offset: usize) -> usize {
        self.text[..offset.min(self.text.len())].matches('\n').count() + 1
    }

    fn error(&self, offset: usize, entry: &str, message: impl Into<String>) -> PlaceError {
        PlaceError { file: self.path.clone(), line: self.line(offset), entry: entry.to_string(), message: message.into() }
    }

    /// The entry that holds a byte offset: the last table header above it, with the name it gives.
    fn entry_at(&self, offset: usize) -> String {
        let head = &self.text[..offset.min(self.text.len())];
        let mut entry = "top level".to_string();
        let mut counts: BTreeMap<String, usize> = BTreeMap::new();
        let mut open: Option<(String, usize, usize)> = None;
        for (start, line) in line_starts(&self.text) {
            let trimmed = line.trim();
            if trimmed.starts_with('[') {
                if start > head.len() {
                    break;
                }
                let table = trimmed.trim_matches(|c| c == '[' || c == ']').trim().to_string();
                let count = counts.entry(table.clone()).or_insert(0);
                *count += 1;
                open = Some((table, *count, start));
            }
        }
        if let Some((table, count, start)) = open {
            entry = format!("{} {}", table, count);
            let section = &self.text[start..];
            let end = section[1..].find("\n[").map_or(section.len(), |at| at + 1);
            if let Some(name) = section[..end].lines().find_map(|line| {
                let (key, value) = line.split_once('=')?;
                (key.trim() == "name").then(|| value.trim().trim_matches('"').to_string())
            }) {
                entry = format!("{} {}", table, name);
            }
        }
        entry
    }
}

fn line_starts(text: &str) -> impl Iterator<Item = (usize, &str)> {
    let mut start = 0;
    text.split_inclusive('\n').map(move |line| {
        let at = start;
        start += line.len();
        (at, line)
    })
}

fn read(path: &Path, from: Option<(&Source, usize, &str)>) -> Result<Source, PlaceError> {
    std::fs::read_to_string(path).map(|text| Source { path: path.to_path_buf(), text }).map_err(|error| match from {
        Some((source, offset, entry)) => source.error(offset, entry, format!("cannot read {}: {}", path.display(), error)),
        None => PlaceError { file: path.to_path_buf(), line: 0, entry: "file".into(), message: format!("cannot read it: {}", error) },
    })
}

fn parse<T: serde::de::DeserializeOwned>(source: &Source) -> Result<T, PlaceError> {
    toml::from_str(&source.text).map_err(|error| {
        let offset = error.span().map_or(0, |span| span.start);
        source.error(offset, &source.entry_at(offset), error.message().trim().to_string())
    })
}

fn to_nm(source: &Source, value: &Spanned<f64>, entry: &str, what: &str) -> Result<i64, PlaceError> {
    let nm = value.get_ref() * 1000.0;
    let rounded = nm.round();
    if (nm - rounded).abs() > 1e-6 || rounded as i64 % tech::GRID != 0 {
        return Err(source.error(value.span().start, entry, format!("{} {} um is off the {} nm grid", what, value.get_ref(), tech::GRID)));
    }
    Ok(rounded as i64)
}

/// A size from the placement or from the sizes file, never both; true where the sizes file gave it.
fn pick<T: Clone>(
    source: &Source,
    label: &str,
    own: &Option<Spanned<T>>,
    other: Option<&Option<Spanned<T>>>,
    key: &str,
) -> Result<Option<(Spanned<T>, bool)>, PlaceError> {
    match (own, other.and_then(|value| value.clone())) {
        (Some(value), Some(_)) => Err(source.error(value.span().start, label, format!("{} is given here and in the sizes file", key))),
        (Some(value), None) => Ok(Some((value.clone(), false))),
        (None, Some(value)) => Ok(Some((value, true))),
        (None, None) => Ok(None),
    }
}

/// The parameters of a mos_array or isolated_nmos, from the placement file or the sizes file, never both; a
/// size the primitive refuses is reported where it was given.
fn mos_params(
    source: &Source,
    sizes_source: Option<&Source>,
    kit: &Kit,
    item: &RawPrimitive,
    label: &str,
    kind: &str,
    extra: Option<&RawSizes>,
) -> Result<Params, PlaceError> {
    let at = item.name.span().start;
    refuse_keys(source, label, &item.passive_keys(), &format!("{} takes it only for a resistor strip or a MIM bank", kind))?;
    let ring_keys = [("around", item.around.as_ref().map(|value| value.span().start)), ("nbulay", item.nbulay.as_ref().map(|value| value.span().start))];
    refuse_keys(source, label, &ring_keys, &format!("{} takes it only for a ring", kind))?;
    let pair_keys =
        [("arrangement", item.arrangement.as_ref().map(|value| value.span().start)), ("pattern", item.pattern.as_ref().map(|value| value.span().start))];
    refuse_keys(source, label, &pair_keys, &format!("{} takes it only for a pair or mirror", kind))?;
    let width = pick(source, label, &item.finger_width, extra.map(|s| &s.finger_width), "finger_width")?;
    let length = pick(source, label, &item.length, extra.map(|s| &s.length), "length")?;
    let fingers = pick(source, label, &item.fingers, extra.map(|s| &s.fingers), "fingers")?;
    let dummies = pick(source, label, &item.dummies, extra.map(|s| &s.dummies), "dummies")?;
    let origin_of = |from_sizes: bool| if from_sizes { sizes_source.expect("a size from the sizes file") } else { source };

    let model = item.device.as_ref().map(|device| device.get_ref().clone()).unwrap_or_else(|| "sg13_lv_nmos".into());
    let device_at = item.device.as_ref().map_or(at, |device| device.span().start);
    let device = kit.device(&model).ok_or_else(|| source.error(device_at, label, format!("unknown device '{}' in {}", model, kit.name)))?;
    let needed = |value: Option<(Spanned<f64>, bool)>, key: &str| value.ok_or_else(|| source.error(at, label, format!("{} is missing", key)));
    let (width, width_sized) = needed(width, "finger_width")?;
    let (length, length_sized) = needed(length, "length")?;
    let (fingers, fingers_sized) = fingers.ok_or_else(|| source.error(at, label, "fingers is missing"))?;
    let width_nm = to_nm(origin_of(width_sized), &width, label, "finger_width")?;
    let length_nm = to_nm(origin_of(length_sized), &length, label, "length")?;
    let (dummy_count, dummies_at, dummies_sized) = match &dummies {
        Some((value, from_sizes)) => (*value.get_ref(), value.span().start, *from_sizes),
        None => (1, at, false),
    };
    let fingers_at = (origin_of(fingers_sized), fingers.span().start);
    let array = MosArray { device, finger_width: width_nm, length: length_nm, fingers: *fingers.get_ref(), dummies: dummy_count };
    let params = if kind == "isolated_nmos" { Params::IsolatedNmos(IsolatedNmos { array }) } else { Params::MosArray(array) };
    params.check().map_err(|error| {
        let (file, span) = match error.key {
            "finger_width" => (origin_of(width_sized), width.span().start),
            "length" => (origin_of(length_sized), length.span().start),
            "fingers" => fingers_at,
            "dummies" => (origin_of(dummies_sized), dummies_at),
            _ => (source, device_at),
        };
        file.error(span, label, error.message)
    })?;
    Ok(params)
}

/// The parameters of a pair or mirror: sizes from the placement file or the sizes file, the pattern and
/// arrangement from the placement file; a size or pattern the primitive refuses is reported where it was given.
fn pair_params(
    source: &Source,
    sizes_source: Option<&Source>,
    kit: &Kit,
    item: &RawPrimitive,
    label: &str,
    kind: &str,
    extra: Option<&RawSizes>,
) -> Result<Params, PlaceError> {
    let at = item.name.span().start;
    refuse_keys(source, label, &item.passive_keys(), &format!("a {} takes it only for a resistor strip or a MIM bank", kind))?;
    for (key, given) in [
        ("around", item.around.as_ref().map(|value| value.span().start)),
        ("nbulay", item.nbulay.as_ref().map(|value| value.span().start)),
        ("fingers", item.fingers.as_ref().map(|value| value.span().start)),
        ("fingers", extra.and_then(|sizes| sizes.fingers.as_ref()).map(|value| value.span().start)),
    ] {
        if let Some(span) = given {
            let file = if key == "fingers" && item.fingers.is_none() { sizes_source.expect("a size from the sizes file") } else { source };
            let reason = if key == "fingers" {
                format!("a {} counts its fingers from pattern, two to a unit", kind)
            } else {
                format!("{} takes it only for a ring", kind)
            };
            return Err(file.error(span, label, format!("unknown key '{}': {}", key, reason)));
        }
    }
    let width = pick(source, label, &item.finger_width, extra.map(|s| &s.finger_width), "finger_width")?;
    let length = pick(source, label, &item.length, extra.map(|s| &s.length), "length")?;
    let dummies = pick(source, label, &item.dummies, extra.map(|s| &s.dummies), "dummies")?;
    let origin_of = |from_sizes: bool| if from_sizes { sizes_source.expect("a size from the sizes file") } else { source };

    let model = item.device.as_ref().map(|device| device.get_ref().clone()).unwrap_or_else(|| "sg13_lv_nmos".into());
    let device_at = item.device.as_ref().map_or(at, |device| device.span().start);
    let device = kit.device(&model).ok_or_else(|| source.error(device_at, label, format!("unknown device '{}' in {}", model, kit.name)))?;
    let (width, width_sized) = width.ok_or_else(|| source.error(at, label, "finger_width is missing"))?;
    let (length, length_sized) = length.ok_or_else(|| source.error(at, label, "length is missing"))?;
    let width_nm = to_nm(origin_of(width_sized), &width, label, "finger_width")?;
    let length_nm = to_nm(origin_of(length_sized), &length, label, "length")?;
    let (dummy_count, dummies_at, dummies_sized) = match &dummies {
        Some((value, from_sizes)) => (*value.get_ref(), value.span().start, *from_sizes),
        None => (1, at, false),
    };

    let mirror = kind == "mirror";
    let arrangement = match (&item.arrangement, mirror) {
        (None, true) => Arrangement::CommonCentroid,
        (None, false) => return Err(source.error(at, label, "arrangement is missing: interdigitated or common_centroid")),
        (Some(text), _) => match text.get_ref().as_str() {
            "interdigitated" if !mirror => Arrangement::Interdigitated,
            "common_centroid" => Arrangement::CommonCentroid,
            other => {
                let allowed = if mirror { "a mirror is common_centroid" } else { "interdigitated or common_centroid" };
                return Err(source.error(text.span().start, label, format!("unknown arrangement '{}': {}", other, allowed)));
            }
        },
    };
    let Some(pattern) = &item.pattern else {
        return Err(source.error(at, label, "pattern is missing: a row of A and B units, or two"));
    };
    let mut rows = Vec::new();
    for row in pattern.get_ref() {
        let mut letters = Vec::new();
        for letter in row.chars() {
            letters.push(match letter {
                'A' => Letter::A,
                'B' => Letter::B,
                other => return Err(source.error(pattern.span().start, label, format!("pattern row '{}' holds '{}': a unit is A or B", row, other))),
            });
        }
        rows.push(letters);
    }
    let params = Pair { device, finger_width: width_nm, length: length_nm, dummies: dummy_count, arrangement, rows, mirror };
    params.check().map_err(|error| {
        let (file, span) = match error.key {
            "finger_width" => (origin_of(width_sized), width.span().start),
            "length" => (origin_of(length_sized), length.span().start),
            "dummies" => (origin_of(dummies_sized), dummies_at),
            "pattern" => (source, pattern.span().start),
            _ => (source, device_at),
        };
        file.error(span, label, error.message)
    })?;
    Ok(Params::Pair(params))
}

/// A whole number of the placement file, or its default where it is not given.
fn count(value: &Option<Spanned<i64>>, default: i64) -> (i64, Option<usize>) {
    value.as_ref().map_or((default, None), |value| (*value.get_ref(), Some(value.span().start)))
}

/// The parameters of a rppd_strip, rhigh_strip or cmim_bank, all from the placement file; a size the primitive
/// refuses is reported where it was given.
fn passive_params(source: &Source, item: &RawPrimitive, label: &str, kind: &str, in_sizes_file: bool) -> Result<Params, PlaceError> {
    let at = item.name.span().start;
    if in_sizes_file {
        return Err(source.error(at, label, format!("a {} takes its sizes from the placement file, but the sizes file gives some", kind)));
    }
    let bank = kind == "cmim_bank";
    let what = if bank { "a MIM bank" } else { "a resistor strip" };
    if let (true, Some(value)) = (bank, &item.dummies) {
        return Err(source.error(value.span().start, label, "unknown key 'dummies': a cmim_bank draws no dummy units yet"));
    }
    let refused: Vec<_> = item.mos_keys().into_iter().filter(|(key, _)| *key != "dummies").collect();
    refuse_keys(source, label, &refused, &format!("{} has no such key", what))?;
    let own: &[&str] = if bank { &["strips", "connection"] } else { &["rows", "columns"] };
    let stray: Vec<_> = item.passive_keys().into_iter().filter(|(key, _)| own.contains(key)).collect();
    refuse_keys(source, label, &stray, &format!("{} has no such key", what))?;

    let width = item.width.as_ref().ok_or_else(|| source.error(at, label, "width is missing"))?;
    let length = item.length.as_ref().ok_or_else(|| source.error(at, label, "length is missing"))?;
    let width_nm = to_nm(source, width, label, "width")?;
    let length_nm = to_nm(source, length, label, "length")?;
    let where_is = |given: Option<usize>| given.unwrap_or(at);
    let params = if bank {
        let needed = |value: &Option<Spanned<i64>>, key: &str| {
            value.as_ref().map(|value| (*value.get_ref(), value.span().start)).ok_or_else(|| source.error(at, label, format!("{} is missing", key)))
        };
        let (rows, rows_at) = needed(&item.rows, "rows")?;
        let (columns, columns_at) = needed(&item.columns, "columns")?;
        let bank = prim::MimBank { width: width_nm, length: length_nm, rows, columns };
        bank.check().map_err(|error| {
            let span = match error.key {
                "width" => width.span().start,
                "length" => length.span().start,
                "rows" => rows_at,
                _ => columns_at,
            };
            source.error(span, label, error.message)
        })?;
        Params::MimBank(bank)
    } else {
        let (strips, strips_at) = count(&item.strips, 1);
        let (dummies, dummies_at) = count(&item.dummies, 0);
        let connection = match &item.connection {
            None if strips > 1 => return Err(source.error(at, label, "connection is missing: series or parallel")),
            None => prim::Connection::Series,
            Some(text) => match text.get_ref().as_str() {
                "series" => prim::Connection::Series,
                "parallel" => prim::Connection::Parallel,
                other => return Err(source.error(text.span().start, label, format!("unknown connection '{}': series or parallel", other))),
            },
        };
        let table = if kind == "rppd_strip" { &prim::RPPD } else { &prim::RHIGH };
        let strip = prim::Strip { table, width: width_nm, length: length_nm, strips, connection, dummies };
        strip.check().map_err(|error| {
            let span = match error.key {
                "width" => width.span().start,
                "length" => length.span().start,
                "strips" => where_is(strips_at),
                _ => where_is(dummies_at),
            };
            source.error(span, label, error.message)
        })?;
        Params::Strip(strip)
    };
    Ok(params)
}

/// The parameters of a substrate_ring or isolation_ring: the primitives it is drawn around, placed above it.
fn ring_params(source: &Source, item: &RawPrimitive, label: &str, kind: &str, in_sizes_file: bool, placed: &[Primitive]) -> Result<Params, PlaceError> {
    let sizes = [
        ("device", item.device.as_ref().map(|value| value.span().start)),
        ("finger_width", item.finger_width.as_ref().map(|value| value.span().start)),
        ("length", item.length.as_ref().map(|value| value.span().start)),
        ("fingers", item.fingers.as_ref().map(|value| value.span().start)),
        ("dummies", item.dummies.as_ref().map(|value| value.span().start)),
        ("arrangement", item.arrangement.as_ref().map(|value| value.span().start)),
        ("pattern", item.pattern.as_ref().map(|value| value.span().start)),
    ];
    if let Some((key, Some(span))) = sizes.iter().chain(item.passive_keys().iter()).find(|(_, span)| span.is_some()) {
        return Err(source.error(*span, label, format!("unknown key '{}': a {} has no sizes", key, kind)));
    }
    if in_sizes_file {
        return Err(source.error(item.name.span().start, label, format!("a {} has no sizes, but the sizes file gives some", kind)));
    }
    let Some(around) = &item.around else {
        return Err(source.error(item.name.span().start, label, format!("a {} needs around, the primitives it encloses", kind)));
    };
    if around.get_ref().is_empty() {
        return Err(source.error(around.span().start, label, "around names no primitive"));
    }
    for name in around.get_ref() {
        if !placed.iter().any(|other| &other.name == name) {
            return Err(source.error(around.span().start, label, format!("around names {}, which is not placed above this ring", name)));
        }
    }
    let around = around.get_ref().clone();
    match kind {
        "substrate_ring" => {
            if let Some(value) = &item.nbulay {
                return Err(source.error(value.span().start, label, "unknown key 'nbulay': only an isolation_ring takes it"));
            }
            Ok(Params::SubstrateRing(SubstrateRing { around }))
        }
        _ => Ok(Params::IsolationRing(IsolationRing { around, nbulay: item.nbulay.as_ref().is_some_and(|value| *value.get_ref()) })),
    }
}

pub fn load(path: &Path) -> Result<Placement, PlaceError> {
    load_within(path, &mut Vec::new())
}

/// Reads a placement file and, depth first, the files of the cells it places; `above` holds the cells that place
/// this one, outermost first, so that a cell that places itself is refused.
fn load_within(path: &Path, above: &mut Vec<String>) -> Result<Placement, PlaceError> {
    let source = read(path, None)?;
    let raw: RawPlacement = parse(&source)?;
    let kit: &Kit = tech::kit(raw.kit.get_ref()).map_err(|message| source.error(raw.kit.span().start, "top level", message))?;

    // sizes file
    let mut sized: BTreeMap<String, Spanned<RawSizes>> = BTreeMap::new();
    let mut sizes_source = None;
    if let Some(name) = &raw.sizes {
        let file = path.parent().unwrap_or(Path::new(".")).join(name.get_ref());
        let sizes = read(&file, Some((&source, name.span().start, "top level")))?;
        sized = parse(&sizes)?;
        sizes_source = Some(sizes);
    }

    let ports = raw.ports.get_ref().clone();
    let declared = raw.nets.as_ref().map(|nets| nets.get_ref().clone()).unwrap_or_default();
    let mut known: Vec<String> = Vec::new();
    for (name, span) in ports.iter().map(|port| (port, raw.ports.span().start)).chain(declared.iter().map(|net| (net, raw.nets.as_ref().unwrap().span().start)))
    {
        if known.contains(name) {
            return Err(source.error(span, "top level", format!("net '{}' is named twice", name)));
        }
        known.push(name.clone());
    }

    let mut primitives: Vec<Primitive> = Vec::new();
    let mut children: Vec<Child> = Vec::new();
    above.push(raw.cell.get_ref().clone());
    for entry in &raw.primitive {
        let at = entry.span().start;
        let item = entry.get_ref();
        let label = format!("primitive {}", item.name.get_ref());
        if primitives.iter().any(|other| &other.name == item.name.get_ref()) || children.iter().any(|other| &other.name == item.name.get_ref()) {
            return Err(source.error(item.name.span().start, &label, "a primitive of this name is placed already"));
        }
        let kind = item.kind.get_ref().as_str();
        if kind == "cell" {
            if sized.contains_key(item.name.get_ref()) {
                return Err(source.error(item.name.span().start, &label, "a placed cell has no sizes, but the sizes file gives some"));
            }
            children.push(child(&source, path, item, &label, &known, above)?);
            continue;
        }
        if let Some(cell) = &item.cell {
            return Err(source.error(cell.span().start, &label, format!("unknown key 'cell': {} takes it only for kind cell", kind)));
        }
        let Some(pins) = prim::pins_of(kind) else {
            return Err(source.error(item.kind.span().start, &label, format!("unknown kind '{}'", kind)));
        };
        let extra = sized.get(item.name.get_ref());
        let params = if kind == "substrate_ring" || kind == "isolation_ring" {
            ring_params(&source, item, &label, kind, extra.is_some(), &primitives)?
        } else if matches!(kind, "rppd_strip" | "rhigh_strip" | "cmim_bank") {
            passive_params(&source, item, &label, kind, extra.is_some())?
        } else if kind == "pair" || kind == "mirror" {
            pair_params(&source, sizes_source.as_ref(), kit, item, &label, kind, extra.map(|value| value.get_ref()))?
        } else {
            mos_params(&source, sizes_source.as_ref(), kit, item, &label, kind, extra.map(|value| value.get_ref()))?
        };

        if !params.around().is_empty() {
            if let Some(value) = item.origin.as_ref().map(|value| value.span().start).or(item.orientation.as_ref().map(|value| value.span().start)) {
                return Err(source.error(
                    value,
                    &label,
                    format!("a {} takes no origin or orientation: it is drawn around {}", kind, params.around().join(", ")),
                ));
            }
        }
        let (origin, orientation) = placed_at(&source, item, &label)?;

        let mut nets = BTreeMap::new();
        for (pin, net) in item.nets.get_ref() {
            if !pins.contains(&pin.as_str()) {
                return Err(source.error(net.span().start, &label, format!("unknown key '{}': {} has the pins {}", pin, kind, pins.join(", "))));
            }
            if !known.contains(net.get_ref()) {
                return Err(source.error(
                    net.span().start,
                    &label,
                    format!("unknown net '{}' on pin {}: it is neither a port nor in nets", net.get_ref(), pin),
                ));
            }
            nets.insert(pin.clone(), net.get_ref().clone());
        }
        if let Some(pin) = pins.iter().find(|pin| !nets.contains_key(**pin)) {
            return Err(source.error(item.nets.span().start, &label, format!("missing net for pin {}", pin)));
        }

        primitives.push(Primitive { name: item.name.get_ref().clone(), line: source.line(at), params, origin, orientation, nets });
    }

    above.pop();

    // sizes for primitives that are not placed
    if let (Some(sizes), Some((name, entry))) = (&sizes_source, sized.iter().find(|(name, _)| !primitives.iter().any(|one| &&one.name == name))) {
        return Err(sizes.error(entry.span().start, &format!("sizes {}", name), "no primitive of this name is placed"));
    }

    let mut wires = Vec::new();
    for (index, entry) in raw.wire.iter().enumerate() {
        let item = entry.get_ref();
        let label = format!("wire {}", index + 1);
        if !known.contains(item.net.get_ref()) {
            return Err(source.error(item.net.span().start, &label, format!("unknown net '{}'", item.net.get_ref())));
        }
        let metal = tech::metal(item.layer.get_ref())
            .ok_or_else(|| source.error(item.layer.span().start, &label, format!("unknown routing layer '{}'", item.layer.get_ref())))?;
        let width = to_nm(&source, &item.width, &label, "width")?;
        if width < metal.width.nm {
            return Err(source.error(item.width.span().start, &label, format!("width {} um is below {}", item.width.get_ref(), metal.width)));
        }
        let mut path = Vec::new();
        for point in item.path.get_ref() {
            let x = to_nm(&source, &Spanned::new(item.path.span(), point[0]), &label, "path x")?;
            let y = to_nm(&source, &Spanned::new(item.path.span(), point[1]), &label, "path y")?;
            path.push((x, y));
        }
        if path.len() < 2 {
            return Err(source.error(item.path.span().start, &label, "a path needs two points at least"));
        }
        if path.windows(2).any(|pair| pair[0].0 != pair[1].0 && pair[0].1 != pair[1].1) {
            return Err(source.error(item.path.span().start, &label, "a path runs only along x or y"));
        }
        wires.push(Wire { line: source.line(entry.span().start), index: index + 1, net: item.net.get_ref().clone(), metal, width, path });
    }

    let ports_line = source.line(raw.ports.span().start);
    let nets_line = raw.nets.as_ref().map_or(ports_line, |nets| source.line(nets.span().start));
    Ok(Placement { file: path.to_path_buf(), cell: raw.cell.get_ref().clone(), ports, nets: declared, primitives, children, wires, ports_line, nets_line })
}

/// Where an entry puts its lower left and how it turns.
fn placed_at(source: &Source, item: &RawPrimitive, label: &str) -> Result<((i64, i64), Orientation), PlaceError> {
    let origin = match &item.origin {
        Some(origin) => {
            let [x, y] = *origin.get_ref();
            let x = to_nm(source, &Spanned::new(origin.span(), x), label, "origin x")?;
            let y = to_nm(source, &Spanned::new(origin.span(), y), label, "origin y")?;
            (x, y)
        }
        None => (0, 0),
    };
    let orientation = match &item.orientation {
        Some(text) => {
            Orientation::parse(text.get_ref()).ok_or_else(|| source.error(text.span().start, label, format!("unknown orientation '{}'", text.get_ref())))?
        }
        None => Orientation::R0,
    };
    Ok((origin, orientation))
}

/// A placed cell: its placement file read, its ports mapped once each to nets of this cell.
fn child(source: &Source, path: &Path, item: &RawPrimitive, label: &str, known: &[String], above: &mut Vec<String>) -> Result<Child, PlaceError> {
    refuse_keys(source, label, &primitive_keys(item), "a placed cell takes its devices and sizes from its own placement file")?;
    let Some(name) = &item.cell else {
        return Err(source.error(item.kind.span().start, label, "cell is missing: the name of the placed cell"));
    };
    if let Some(at) = above.iter().position(|cell| cell == name.get_ref()) {
        let mut chain = above[at..].to_vec();
        chain.push(name.get_ref().clone());
        return Err(source.error(name.span().start, label, format!("a cycle: {}", chain.join(" places "))));
    }
    let file = child_file(path, name.get_ref());
    if !file.is_file() {
        return Err(source.error(name.span().start, label, format!("unknown cell '{}': no placement file at {}", name.get_ref(), file.display())));
    }
    let placement = load_within(&file, above)?;
    if &placement.cell != name.get_ref() {
        return Err(source.error(
            name.span().start,
            label,
            format!("{} is the placement file of cell {}, not of {}", file.display(), placement.cell, name.get_ref()),
        ));
    }
    let mut nets = BTreeMap::new();
    for (port, net) in item.nets.get_ref() {
        if !placement.ports.contains(port) {
            return Err(source.error(
                net.span().start,
                label,
                format!("unknown port '{}': {} has the ports {}", port, placement.cell, placement.ports.join(", ")),
            ));
        }
        if !known.contains(net.get_ref()) {
            return Err(source.error(net.span().start, label, format!("unknown net '{}' on port {}: it is neither a port nor in nets", net.get_ref(), port)));
        }
        nets.insert(port.clone(), net.get_ref().clone());
    }
    if let Some(port) = placement.ports.iter().find(|port| !nets.contains_key(*port)) {
        return Err(source.error(item.nets.span().start, label, format!("missing net for port {} of {}", port, placement.cell)));
    }
    let (origin, orientation) = placed_at(source, item, label)?;
    Ok(Child { name: item.name.get_ref().clone(), line: source.line(item.name.span().start), placement: Box::new(placement), origin, orientation, nets })
}
