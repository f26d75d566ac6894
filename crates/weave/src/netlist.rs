use crate::tech::um;
use crate::Cell;

/// A value of a netlist parameter, in the generator's integer units.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Value {
    /// a length in nm, written in um
    Length(i64),
    /// an area in nm2, written in um2 (the p suffix of SPICE)
    Area(i64),
    /// a plain count
    Count(i64),
}

impl Value {
    pub fn spice(&self) -> String {
        match *self {
            Value::Length(nm) => format!("{}u", um(nm)),
            Value::Area(nm2) => {
                // nm2 to um2 with six decimals, the resolution of a 1 nm grid
                let text = format!("{:.6}", nm2 as f64 / 1e6);
                let text = text.trim_end_matches('0').trim_end_matches('.');
                format!("{}p", if text.is_empty() || text == "-" { "0" } else { text })
            }
            Value::Count(count) => count.to_string(),
        }
    }
}

/// One instance of a kit model: its terminals' nets and its named parameters, in the order written.
#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub nets: Vec<String>,
    pub model: String,
    pub params: Vec<(&'static str, Value)>,
}

/// The cell's subcircuit, after the subcircuit of every cell that it places, the innermost first, so that the
/// file stands alone.
pub fn write(cell: &Cell) -> String {
    let mut text = format!("* {}, written by weave from {}\n", cell.name, cell.source.display());
    for child in cell.descendants() {
        text += &format!("* {}, placed in it, written by weave from {}\n", child.name, child.source.display());
        text += &subckt(child);
    }
    text + &subckt(cell)
}

fn subckt(cell: &Cell) -> String {
    let mut text = format!(".subckt {} {}\n", cell.name, cell.ports.join(" "));
    for instance in &cell.instances {
        let mut fields = vec![instance.name.clone(), instance.nets.join(" "), instance.model.clone()];
        fields.extend(instance.params.iter().map(|(name, value)| format!("{}={}", name, value.spice())));
        text += &fields.join(" ");
        text += "\n";
    }
    text += &format!(".ends {}\n", cell.name);
    text
}

#[cfg(test)]
mod tests {
    use super::Value;

    #[test]
    fn values_print_in_spice_units() {
        assert_eq!(Value::Length(2000).spice(), "2u");
        assert_eq!(Value::Length(130).spice(), "0.13u");
        assert_eq!(Value::Area(2000 * 190).spice(), "0.38p");
        assert_eq!(Value::Area(2000 * 340).spice(), "0.68p");
        assert_eq!(Value::Area(1).spice(), "0.000001p");
        assert_eq!(Value::Count(20).spice(), "20");
    }
}
