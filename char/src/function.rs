use std::collections::BTreeMap;

/// A Boolean function in Liberty's notation: ! & | ^ and parentheses, with 0 and 1.
#[derive(Clone, Debug, PartialEq)]
pub enum Expr {
    Const(bool),
    Var(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

struct Parser<'a> {
    chars: Vec<char>,
    at: usize,
    text: &'a str,
}

impl Parser<'_> {
    fn skip(&mut self) {
        while self.at < self.chars.len() && self.chars[self.at].is_whitespace() {
            self.at += 1;
        }
    }

    fn peek(&mut self) -> Option<char> {
        self.skip();
        self.chars.get(self.at).copied()
    }

    fn fail(&self, what: &str) -> String {
        format!("function {:?}: {what} at character {}", self.text, self.at + 1)
    }

    fn or(&mut self) -> Result<Expr, String> {
        let mut left = self.xor()?;
        while matches!(self.peek(), Some('|') | Some('+')) {
            self.at += 1;
            left = Expr::Or(Box::new(left), Box::new(self.xor()?));
        }
        Ok(left)
    }

    fn xor(&mut self) -> Result<Expr, String> {
        let mut left = self.and()?;
        while self.peek() == Some('^') {
            self.at += 1;
            left = Expr::Xor(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expr, String> {
        let mut left = self.unary()?;
        while matches!(self.peek(), Some('&') | Some('*')) {
            self.at += 1;
            left = Expr::And(Box::new(left), Box::new(self.unary()?));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expr, String> {
        match self.peek() {
            Some('!') => {
                self.at += 1;
                Ok(Expr::Not(Box::new(self.unary()?)))
            }
            Some('(') => {
                self.at += 1;
                let inner = self.or()?;
                if self.peek() != Some(')') {
                    return Err(self.fail("a ')' is missing"));
                }
                self.at += 1;
                Ok(inner)
            }
            Some(c) if c == '0' || c == '1' => {
                self.at += 1;
                Ok(Expr::Const(c == '1'))
            }
            Some(c) if c.is_ascii_alphabetic() || c == '_' => {
                let start = self.at;
                while self.at < self.chars.len() && (self.chars[self.at].is_ascii_alphanumeric() || self.chars[self.at] == '_') {
                    self.at += 1;
                }
                Ok(Expr::Var(self.chars[start..self.at].iter().collect()))
            }
            _ => Err(self.fail("an operand is expected")),
        }
    }
}

impl Expr {
    pub fn parse(text: &str) -> Result<Expr, String> {
        let mut p = Parser { chars: text.chars().collect(), at: 0, text };
        let expr = p.or()?;
        if p.peek().is_some() {
            return Err(p.fail("unexpected text"));
        }
        Ok(expr)
    }

    pub fn eval(&self, values: &BTreeMap<String, bool>) -> bool {
        match self {
            Expr::Const(v) => *v,
            Expr::Var(name) => values[name],
            Expr::Not(a) => !a.eval(values),
            Expr::And(a, b) => a.eval(values) && b.eval(values),
            Expr::Or(a, b) => a.eval(values) || b.eval(values),
            Expr::Xor(a, b) => a.eval(values) ^ b.eval(values),
        }
    }

    pub fn vars(&self) -> Vec<String> {
        let mut out = Vec::new();
        self.collect(&mut out);
        out.sort();
        out.dedup();
        out
    }

    fn collect(&self, out: &mut Vec<String>) {
        match self {
            Expr::Const(_) => {}
            Expr::Var(name) => out.push(name.clone()),
            Expr::Not(a) => a.collect(out),
            Expr::And(a, b) | Expr::Or(a, b) | Expr::Xor(a, b) => {
                a.collect(out);
                b.collect(out);
            }
        }
    }

    /// The same function in Verilog's operators.
    pub fn verilog(&self) -> String {
        match self {
            Expr::Const(v) => format!("1'b{}", *v as u8),
            Expr::Var(name) => name.clone(),
            Expr::Not(a) => format!("~{}", a.verilog_operand()),
            Expr::And(a, b) => format!("{} & {}", a.verilog_operand(), b.verilog_operand()),
            Expr::Or(a, b) => format!("{} | {}", a.verilog_operand(), b.verilog_operand()),
            Expr::Xor(a, b) => format!("{} ^ {}", a.verilog_operand(), b.verilog_operand()),
        }
    }

    fn verilog_operand(&self) -> String {
        match self {
            Expr::Const(_) | Expr::Var(_) | Expr::Not(_) => self.verilog(),
            _ => format!("({})", self.verilog()),
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Sense {
    Positive,
    Negative,
}

/// For each input of a function, the side states (values of the other inputs) under which the
/// output follows it, split by sense. States come in counting order of the other inputs.
pub fn arcs(expr: &Expr, inputs: &[String]) -> Vec<(String, Sense, Vec<BTreeMap<String, bool>>)> {
    let mut out = Vec::new();
    for input in inputs {
        let others: Vec<&String> = inputs.iter().filter(|i| *i != input).collect();
        let mut by_sense: BTreeMap<Sense, Vec<BTreeMap<String, bool>>> = BTreeMap::new();
        for code in 0u32..(1 << others.len()) {
            let mut state: BTreeMap<String, bool> = others.iter().enumerate().map(|(i, n)| ((*n).clone(), code >> i & 1 == 1)).collect();
            state.insert(input.clone(), false);
            let low = expr.eval(&state);
            state.insert(input.clone(), true);
            let high = expr.eval(&state);
            state.remove(input);
            if low != high {
                by_sense.entry(if high { Sense::Positive } else { Sense::Negative }).or_default().push(state);
            }
        }
        for (sense, states) in by_sense {
            out.push((input.clone(), sense, states));
        }
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn parses_and_evaluates() {
        let f = Expr::parse("!(A & B) | C").unwrap();
        let v = |a, b, c| [("A", a), ("B", b), ("C", c)].iter().map(|(k, v)| (k.to_string(), *v)).collect();
        assert!(f.eval(&v(false, true, false)));
        assert!(!f.eval(&v(true, true, false)));
        assert_eq!(f.vars(), vec!["A", "B", "C"]);
        assert_eq!(f.verilog(), "~(A & B) | C");
    }

    #[test]
    fn garbled_functions_fail() {
        assert!(Expr::parse("A &").is_err());
        assert!(Expr::parse("(A").is_err());
        assert!(Expr::parse("A B").is_err());
    }

    #[test]
    fn arcs_split_by_sense_and_state() {
        let f = Expr::parse("!(A & B)").unwrap();
        let arcs = arcs(&f, &["A".into(), "B".into()]);
        assert_eq!(arcs.len(), 2);
        assert_eq!(arcs[0].0, "A");
        assert_eq!(arcs[0].1, Sense::Negative);
        assert_eq!(arcs[0].2.len(), 1);
        assert!(arcs[0].2[0]["B"]);
        let x = Expr::parse("A ^ B").unwrap();
        let arcs = super::arcs(&x, &["A".into(), "B".into()]);
        assert_eq!(arcs.iter().filter(|a| a.0 == "A").count(), 2);
    }
}
