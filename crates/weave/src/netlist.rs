use crate::tech::um;
use crate::Cell;

#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub nets: Vec<String>,
    pub model: String,
    pub width: i64,
    pub length: i64,
    pub fingers: u32,
}

pub fn write(cell: &Cell) -> String {
    let mut text = format!("* {}, written by weave from {}\n", cell.name, cell.source.display());
    text += &format!(".subckt {} {}\n", cell.name, cell.ports.join(" "));
    for instance in &cell.instances {
        text += &format!(
            "{} {} {} w={}u l={}u ng={}\n",
            instance.name,
            instance.nets.join(" "),
            instance.model,
            um(instance.width),
            um(instance.length),
            instance.fingers
        );
    }
    text += &format!(".ends {}\n", cell.name);
    text
}
