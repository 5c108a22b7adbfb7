use crate::geom::{Nm, Rect};
use crate::symbolic::Direction;

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Layer {
    Activ,
    GatPoly,
    Cont,
    Metal1,
    Via1,
    Metal2,
    PSD,
    NWell,
    ThickGateOx,
    DigiBnd,
    PrBoundary,
}

impl Layer {
    /// The layer's key in the template's [layers] table.
    pub fn key(&self) -> &'static str {
        match self {
            Layer::Activ => "Activ",
            Layer::GatPoly => "GatPoly",
            Layer::Cont => "Cont",
            Layer::Metal1 => "Metal1",
            Layer::Via1 => "Via1",
            Layer::Metal2 => "Metal2",
            Layer::PSD => "pSD",
            Layer::NWell => "NWell",
            Layer::ThickGateOx => "ThickGateOx",
            Layer::DigiBnd => "DigiBnd",
            Layer::PrBoundary => "prBoundary",
        }
    }

    pub fn lef_name(&self) -> Option<&'static str> {
        match self {
            Layer::Metal1 => Some("Metal1"),
            Layer::Metal2 => Some("Metal2"),
            _ => None,
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Role {
    Plain,
    /// A supply rail, full width, shared with the abutted cells.
    Rail,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
    pub role: Role,
}

impl Shape {
    pub fn new(layer: Layer, rect: Rect, net: Option<&str>) -> Shape {
        Shape { layer, rect, net: net.map(|n| n.to_string()), role: Role::Plain }
    }

    pub fn on_net(&self, net: &str) -> bool {
        self.net.as_deref() == Some(net)
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Label {
    pub text: String,
    pub x: Nm,
    pub y: Nm,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum CellClass {
    Core,
    WellTap,
    Spacer,
}

#[derive(Clone, Debug, PartialEq)]
pub struct PinView {
    pub name: String,
    pub direction: Direction,
}

/// A finished cell: plain shapes on the kit's layers, with nets where they carry one.
#[derive(Clone, Debug)]
pub struct Layout {
    pub name: String,
    pub width: Nm,
    pub height: Nm,
    pub class: CellClass,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub pins: Vec<PinView>,
    pub supplies: Vec<String>,
    /// Nets the router ripped up on the way.
    pub rip_ups: u32,
}

impl Layout {
    pub fn outline(&self) -> Rect {
        Rect::new(0, 0, self.width, self.height)
    }

    pub fn on_layer(&self, layer: Layer) -> impl Iterator<Item = &Shape> {
        self.shapes.iter().filter(move |s| s.layer == layer)
    }

    pub fn is_pin(&self, net: &str) -> bool {
        self.pins.iter().any(|p| p.name == net)
    }
}
