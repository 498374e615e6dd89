// ---------------------------------------------------------------------------
// session.rs  one ngspice process fed points on its input
// ---------------------------------------------------------------------------

use crate::spice::{self, SPINIT};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::io::{BufRead, BufReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, ChildStdout, Command, Stdio};
use std::time::Instant;

// Printed by the deck's control block and after every batch
const DONE: &str = "egwave done";

/// An ngspice process in pipe mode that keeps its models loaded between batches of points
pub struct Session {
    pub dir: PathBuf,
    child: Child,
    input: ChildStdin,
    output: BufReader<ChildStdout>,
    log: std::fs::File,
    /// seconds from start until the deck was loaded
    pub load_seconds: f64,
    /// seconds spent in batches
    pub point_seconds: f64,
}

impl Session {
    /// Writes the deck and netlist into `dir`, starts ngspice on them and waits for the deck's control block
    pub fn start(dir: &Path, deck: &str, netlist: &str) -> Result<Session> {
        std::fs::create_dir_all(dir).with_context(|| format!("cannot make {}", dir.display()))?;
        std::fs::write(dir.join(".spiceinit"), SPINIT)?;
        std::fs::write(dir.join("deck.sp"), deck)?;
        std::fs::write(dir.join("cell.spice"), netlist)?;
        let log = std::fs::File::create(dir.join("ngspice.log"))?;
        let start = Instant::now();
        // ngspice writes its errors on stderr; one pipe keeps them in order with the point markers
        let mut child = Command::new("sh")
            .arg("-c")
            .arg("exec ngspice -p deck.sp 2>&1")
            .current_dir(dir)
            .env("OMP_NUM_THREADS", "1")
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .stderr(Stdio::null())
            .spawn()
            .context("cannot start ngspice; is it on PATH?")?;
        let input = child.stdin.take().context("ngspice has no input pipe")?;
        let output = BufReader::new(child.stdout.take().context("ngspice has no output pipe")?);
        let mut session = Session { dir: dir.to_path_buf(), child, input, output, log, load_seconds: 0.0, point_seconds: 0.0 };
        let text = read_to_done(&mut session.output, &mut session.log).with_context(|| format!("loading the deck in {}", dir.display()))?;
        if let Some(line) = text.lines().find(|line| spice::is_error_line(line)) {
            bail!("ngspice error while loading the deck in {}: {}", dir.display(), line.trim());
        }
        session.load_seconds = start.elapsed().as_secs_f64();
        Ok(session)
    }

    /// Runs a batch of point commands and returns each point's verdict from its part of the output
    pub fn run(&mut self, commands: &str, points: &[usize]) -> Result<BTreeMap<usize, std::result::Result<(), String>>> {
        let start = Instant::now();
        let (input, output, log) = (&mut self.input, &mut self.output, &mut self.log);

        // The batch is written from a thread of its own while its output is read. ngspice stops on a
        // full output pipe that no one reads, and a batch larger than the input pipe then never ends.
        let text = std::thread::scope(|scope| {
            let writer = scope.spawn(move || -> std::io::Result<()> {
                writeln!(input, "{}", commands.trim_end())?;
                writeln!(input, "echo \"{}\"", DONE)?;
                input.flush()
            });
            let text = read_to_done(output, log);
            let written = writer.join().map_err(|_| anyhow!("the thread that writes ngspice's input panicked"))?;
            let text = text?;
            written.context("cannot write the batch to ngspice")?;
            Ok::<String, anyhow::Error>(text)
        })
        .with_context(|| format!("session in {}", self.dir.display()))?;
        self.point_seconds += start.elapsed().as_secs_f64();
        spice::judge_log(&text, points).with_context(|| format!("session in {}", self.dir.display()))
    }

    /// Ends ngspice and fails when it does not exit cleanly
    pub fn finish(mut self) -> Result<()> {
        writeln!(self.input, "quit")?;
        self.input.flush()?;
        drop(self.input);
        let mut rest = String::new();
        std::io::Read::read_to_string(&mut self.output, &mut rest)?;
        self.log.write_all(rest.as_bytes())?;
        let status = self.child.wait()?;
        if !status.success() {
            bail!("ngspice exited with {} in {}", status, self.dir.display());
        }
        Ok(())
    }
}

// Output up to the next done marker; the commands that ngspice echoes are dropped
fn read_to_done(output: &mut BufReader<ChildStdout>, log: &mut std::fs::File) -> Result<String> {
    let mut text = String::new();
    let mut line = String::new();
    loop {
        line.clear();
        if output.read_line(&mut line)? == 0 {
            bail!("ngspice ended before printing {:?}", DONE);
        }
        log.write_all(line.as_bytes())?;
        let trimmed = line.trim();
        if is_prompt(trimmed) {
            continue;
        }
        text.push_str(trimmed);
        text.push('\n');
        if trimmed == DONE {
            return Ok(text);
        }
    }
}

// Pipe mode echoes each command after a prompt such as "ngspice 12 -> "
fn is_prompt(line: &str) -> bool {
    match line.strip_prefix("ngspice ") {
        Some(rest) => match rest.split_once(" ->") {
            Some((number, _)) => !number.is_empty() && number.chars().all(|c| c.is_ascii_digit()),
            None => false,
        },
        None => false,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const DECK: &str = "* session test\n.param rl=1k\nr1 in out {rl}\nc1 out 0 1p\nv1 in 0 pwl(0 0 1n 1)\n.control\nset wr_singlescale\nset wr_vecnames\necho \"egwave done\"\n.endc\n.end\n";

    #[test]
    fn prompts_are_told_from_output() {
        assert!(is_prompt("ngspice 12 -> echo \"egwave point 3\""));
        assert!(!is_prompt("egwave point 3"));
        assert!(!is_prompt("ngspice -> tran"));
        assert!(!is_prompt("ngspice x2 -> tran"));
    }

    #[test]
    fn batches_share_one_process_and_blame_errors_on_their_point() {
        let dir = tempfile::tempdir().unwrap();
        let mut session = Session::start(dir.path(), DECK, "").unwrap();
        let first = "echo \"egwave point 0\"\ntran 10p 5n\nwrdata point_0000.txt v(out)\n";
        assert!(session.run(first, &[0]).unwrap()[&0].is_ok());

        // a changed parameter takes effect after reset, without reloading the deck
        let second = "echo \"egwave point 1\"\nalterparam rl=2k\nreset\ntran 10p 5n\nwrdata point_0001.txt v(out)\n";
        assert!(session.run(second, &[1]).unwrap()[&1].is_ok());
        let at_one_ns = |name: &str| {
            let wave = crate::measure::Waveform::read(&dir.path().join(name)).unwrap();
            crate::measure::value_at(&wave.time, wave.column("v(out)").unwrap(), 1e-9).unwrap()
        };
        let (fast, slow) = (at_one_ns("point_0000.txt"), at_one_ns("point_0001.txt"));
        assert!(fast > slow, "rl=1k gave {} V and rl=2k {} V at 1 ns", fast, slow);

        let failing = "echo \"egwave point 2\"\ntran 10p 5n\nwrdata point_0002.txt v(nokit)\n";
        let verdict = session.run(failing, &[2, 3]).unwrap();
        assert!(verdict[&2].is_err());
        assert!(verdict[&3].is_err());
        session.finish().unwrap();
        assert!(dir.path().join("ngspice.log").exists());
    }

    #[test]
    fn a_batch_larger_than_the_pipes_completes() {
        let dir = tempfile::tempdir().unwrap();
        let mut session = Session::start(dir.path(), DECK, "").unwrap();

        // About 400 kB of commands and as much output, past the 64 kB that a pipe holds each way
        let mut commands = String::from("echo \"egwave point 0\"\n");
        for k in 0..4000 {
            commands.push_str(&format!("echo \"line {k:05} {}\"\n", "x".repeat(80)));
        }
        commands.push_str("tran 10p 5n\nwrdata point_0000.txt v(out)\n");
        let (sender, receiver) = std::sync::mpsc::channel();
        std::thread::spawn(move || {
            let verdict = session.run(&commands, &[0]).map(|v| v[&0].is_ok());
            let _ = sender.send((verdict, session.finish().is_ok()));
        });
        let (verdict, finished) = receiver.recv_timeout(std::time::Duration::from_secs(120)).expect("the batch did not complete within 120 s");
        assert!(verdict.unwrap(), "the point failed");
        assert!(finished);
        let log = std::fs::read_to_string(dir.path().join("ngspice.log")).unwrap();
        assert!(log.contains("line 03999"));
    }

    #[test]
    fn deck_that_never_finishes_loading_fails() {
        let dir = tempfile::tempdir().unwrap();
        let deck = DECK.replace("echo \"egwave done\"\n", "quit\n");
        assert!(Session::start(dir.path(), &deck, "").is_err());
    }
}
