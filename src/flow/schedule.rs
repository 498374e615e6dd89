// ---------------------------------------------------------------------------
// schedule.rs  one worker pool shared by every cell's steps
// ---------------------------------------------------------------------------

use anyhow::{anyhow, bail, Result};
use std::cmp::Ordering;
use std::panic::{catch_unwind, AssertUnwindSafe};
use std::sync::mpsc;
use std::sync::{Condvar, Mutex, MutexGuard, PoisonError};

/// Most steps without work that a cell may pass through in a row
pub const IDLE_STEPS: usize = 8;

/// Place of a task in the queue
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Rank {
    /// a cell's session, by its side states and then its devices
    Session(usize, usize),
    /// a pool job, by its estimated cost
    Job(f64),
}

impl Rank {
    /// Sessions before jobs, then the larger of two sessions or two jobs
    fn before(&self, other: &Rank) -> Ordering {
        match (self, other) {
            (Rank::Session(..), Rank::Job(_)) => Ordering::Less,
            (Rank::Job(_), Rank::Session(..)) => Ordering::Greater,
            (Rank::Session(s1, d1), Rank::Session(s2, d2)) => (s2, d2).cmp(&(s1, d1)),
            (Rank::Job(c1), Rank::Job(c2)) => c2.total_cmp(c1),
        }
    }
}

/// One step's tasks, each with its place in the queue
pub type Tasks<W> = Vec<(Rank, W)>;

/// What the main thread does with each cell between its tasks
pub trait Steps {
    type Work: Send;
    type Done: Send;

    /// Takes the output of one of the cell's tasks
    fn finished(&mut self, cell: usize, done: Self::Done) -> Result<()>;

    /// Moves the cell on to its next step and gives that step's tasks (none for a step without work), or
    /// None once the cell is through
    fn next(&mut self, cell: usize) -> Result<Option<Tasks<Self::Work>>>;
}

struct Queued<W> {
    rank: Rank,
    order: usize,
    cell: usize,
    work: W,
}

struct Queue<W> {
    tasks: Vec<Queued<W>>,
    pushed: usize,
    closed: bool,
}

impl<W> Queue<W> {
    fn push(&mut self, cell: usize, rank: Rank, work: W) {
        self.tasks.push(Queued { rank, order: self.pushed, cell, work });
        self.pushed += 1;
    }

    // Equal ranks leave in the order they came
    fn pop(&mut self) -> Option<Queued<W>> {
        let best = (0..self.tasks.len()).min_by(|&a, &b| {
            let (a, b) = (&self.tasks[a], &self.tasks[b]);
            a.rank.before(&b.rank).then(a.order.cmp(&b.order))
        })?;
        Some(self.tasks.swap_remove(best))
    }
}

struct Shared<W> {
    queue: Mutex<Queue<W>>,
    ready: Condvar,
}

impl<W> Shared<W> {
    // A panic inside a task is caught outside the lock, so a poisoned lock still holds a sound queue
    fn lock(&self) -> MutexGuard<'_, Queue<W>> {
        self.queue.lock().unwrap_or_else(PoisonError::into_inner)
    }

    fn close(&self) {
        let mut queue = self.lock();
        queue.closed = true;
        queue.tasks.clear();
        self.ready.notify_all();
    }
}

/// Runs every cell's steps on `workers` threads that take tasks from one shared queue, sessions first
/// and then the largest job. A cell's next step is asked for on the main thread as soon as the last
/// task of its current step ends, whatever the other cells are doing. An error from `steps` or a task
/// that panics stops the pool: queued tasks are dropped, running ones end, and the error is returned.
pub fn pipeline<S: Steps>(workers: usize, cells: usize, steps: &mut S, run: impl Fn(usize, S::Work) -> S::Done + Sync) -> Result<()> {
    if workers == 0 {
        bail!("no worker to run tasks on");
    }
    let shared = Shared { queue: Mutex::new(Queue { tasks: Vec::new(), pushed: 0, closed: false }), ready: Condvar::new() };

    // Every cell's first step is queued before a worker starts, so the longest session goes first
    let mut running = Vec::new();
    for cell in 0..cells {
        running.push(advance(cell, steps, &shared)?);
    }

    let (sender, receiver) = mpsc::channel();
    std::thread::scope(|scope| {
        for _ in 0..workers {
            let sender = sender.clone();
            let (shared, run) = (&shared, &run);
            scope.spawn(move || loop {
                let task = {
                    let mut queue = shared.lock();
                    loop {
                        if queue.closed {
                            return;
                        }
                        if let Some(task) = queue.pop() {
                            break task;
                        }
                        queue = shared.ready.wait(queue).unwrap_or_else(PoisonError::into_inner);
                    }
                };
                let done = catch_unwind(AssertUnwindSafe(|| run(task.cell, task.work)));
                if sender.send((task.cell, done)).is_err() {
                    return;
                }
            });
        }
        drop(sender);
        let outcome = drive(&mut running, steps, &shared, &receiver);
        shared.close();
        outcome
    })
}

// Main thread: hands each finished task to its cell and queues the cell's next step once it has no task left
fn drive<S: Steps>(running: &mut [usize], steps: &mut S, shared: &Shared<S::Work>, receiver: &mpsc::Receiver<(usize, std::thread::Result<S::Done>)>) -> Result<()> {
    while running.iter().any(|&count| count > 0) {
        let (cell, done) = receiver.recv().map_err(|_| anyhow!("every worker stopped with tasks still queued"))?;
        running[cell] -= 1;
        let done = done.map_err(|_| anyhow!("a task of cell {} panicked", cell))?;
        steps.finished(cell, done)?;
        if running[cell] == 0 {
            running[cell] = advance(cell, steps, shared)?;
        }
    }
    Ok(())
}

// Queues the tasks of the cell's next step that has work, and returns their count
fn advance<S: Steps>(cell: usize, steps: &mut S, shared: &Shared<S::Work>) -> Result<usize> {
    for _ in 0..=IDLE_STEPS {
        let Some(tasks) = steps.next(cell)? else {
            return Ok(0);
        };
        if tasks.is_empty() {
            continue;
        }
        let count = tasks.len();
        let mut queue = shared.lock();
        for (rank, work) in tasks {
            queue.push(cell, rank, work);
        }
        shared.ready.notify_all();
        return Ok(count);
    }
    bail!("cell {} passed {} steps in a row without work", cell, IDLE_STEPS + 1)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::sync::mpsc::{Receiver, Sender};
    use std::time::Duration;

    // A fake cell: its steps, each a list of (rank, task name)
    struct Fake {
        plans: Vec<Vec<Vec<(Rank, String)>>>,
        step: Vec<usize>,
        finished: Vec<String>,
        failed: Vec<Option<String>>,
        fail_on: Option<String>,
    }

    impl Fake {
        fn new(plans: Vec<Vec<Vec<(Rank, String)>>>) -> Fake {
            let cells = plans.len();
            Fake { plans, step: vec![0; cells], finished: Vec::new(), failed: vec![None; cells], fail_on: None }
        }
    }

    impl Steps for Fake {
        type Work = String;
        type Done = std::result::Result<String, String>;

        fn finished(&mut self, cell: usize, done: Self::Done) -> Result<()> {
            match done {
                Ok(name) if Some(&name) == self.fail_on.as_ref() => bail!("{} broke the run", name),
                Ok(name) => self.finished.push(name),
                Err(reason) => {
                    self.failed[cell].get_or_insert(reason);
                }
            }
            Ok(())
        }

        fn next(&mut self, cell: usize) -> Result<Option<Tasks<String>>> {
            if self.failed[cell].is_some() {
                return Ok(None);
            }
            let step = self.step[cell];
            self.step[cell] += 1;
            Ok(self.plans[cell].get(step).cloned())
        }
    }

    fn job(name: &str, cost: f64) -> (Rank, String) {
        (Rank::Job(cost), name.to_string())
    }

    fn session(name: &str, states: usize, devices: usize) -> (Rank, String) {
        (Rank::Session(states, devices), name.to_string())
    }

    fn started(log: &Mutex<Vec<String>>, name: &str) -> std::result::Result<String, String> {
        log.lock().unwrap().push(name.to_string());
        Ok(name.to_string())
    }

    #[test]
    fn every_task_runs_once() {
        let plans = (0..5)
            .map(|c| {
                let name = |step: usize, k: usize| format!("{}.{}.{}", c, step, k);
                let round = (0..7).map(|k| job(&name(1, k), k as f64)).collect();
                vec![vec![session(&name(0, 0), c, 10)], round, vec![job(&name(2, 0), 1.0)]]
            })
            .collect();
        let mut fake = Fake::new(plans);
        let log = Mutex::new(Vec::new());
        pipeline(3, 5, &mut fake, |_, name| started(&log, &name)).unwrap();
        let mut seen = log.into_inner().unwrap();
        seen.sort();
        let mut wanted: Vec<String> = fake.plans.iter().flatten().flatten().map(|(_, n)| n.clone()).collect();
        wanted.sort();
        assert_eq!(seen.len(), 5 * 9);
        assert_eq!(seen, wanted);
        assert_eq!(fake.step, vec![4; 5], "each cell was asked once past its last step");
    }

    #[test]
    fn one_worker_keeps_the_queue_order() {
        // sessions by side states, then devices; jobs by cost, equal costs as pushed
        let plans = vec![
            vec![vec![session("s0", 4, 10), job("a1", 2.0), job("a2", 9.0), job("a3", 2.0)]],
            vec![vec![job("b1", 5.0), session("s1", 4, 30)]],
            vec![vec![job("c1", 1.0), job("c2", 20.0), session("s2", 6, 5)]],
        ];
        let log = Mutex::new(Vec::new());
        pipeline(1, 3, &mut Fake::new(plans), |_, name| started(&log, &name)).unwrap();
        assert_eq!(log.into_inner().unwrap(), ["s2", "s1", "s0", "c2", "a2", "b1", "a1", "a3", "c1"]);
    }

    #[test]
    fn ranks_compare_in_both_orders() {
        let pairs = [
            (Rank::Session(1, 1), Rank::Job(1e9)),
            (Rank::Session(3, 1), Rank::Session(2, 50)),
            (Rank::Session(2, 50), Rank::Session(2, 49)),
            (Rank::Job(3.5), Rank::Job(3.25)),
        ];
        for (first, second) in pairs {
            assert_eq!(first.before(&second), Ordering::Less, "{first:?} before {second:?}");
            assert_eq!(second.before(&first), Ordering::Greater, "{second:?} after {first:?}");
        }
        assert_eq!(Rank::Job(2.0).before(&Rank::Job(2.0)), Ordering::Equal);
    }

    #[test]
    fn a_cell_moves_on_while_another_session_runs() {
        // the slow session waits for the quick cell's second step, which a barrier after the sessions
        // would never let start
        let plans = vec![
            vec![vec![session("slow", 9, 9)], vec![job("slow job", 1.0)]],
            vec![vec![session("quick", 1, 1)], vec![job("quick 1", 1.0)], vec![job("quick 2", 1.0)]],
        ];
        let (sender, receiver): (Sender<()>, Receiver<()>) = mpsc::channel();
        let (sender, receiver) = (Mutex::new(sender), Mutex::new(receiver));
        let log = Mutex::new(Vec::new());
        let mut fake = Fake::new(plans);
        pipeline(2, 2, &mut fake, |_, name| {
            if name == "slow" {
                let released = receiver.lock().unwrap().recv_timeout(Duration::from_secs(60));
                log.lock().unwrap().push(format!("slow released: {}", released.is_ok()));
            }
            let done = started(&log, &name);
            if name == "quick 2" {
                sender.lock().unwrap().send(()).unwrap();
            }
            done
        })
        .unwrap();
        let log = log.into_inner().unwrap();
        assert_eq!(log[..4], ["quick", "quick 1", "quick 2", "slow released: true"]);
        assert_eq!(log[4..], ["slow", "slow job"]);
    }

    #[test]
    fn a_failed_cell_is_left_and_the_others_go_on() {
        let plans = vec![
            vec![vec![session("s0", 2, 2)], vec![job("bad", 3.0), job("a2", 1.0)], vec![job("a3", 1.0)]],
            vec![vec![session("s1", 1, 1)], vec![job("b1", 1.0)], vec![job("b2", 1.0)]],
        ];
        let log = Mutex::new(Vec::new());
        let mut fake = Fake::new(plans);
        pipeline(1, 2, &mut fake, |_, name| if name == "bad" { Err("no crossing".into()) } else { started(&log, &name) }).unwrap();
        assert_eq!(fake.failed, vec![Some("no crossing".to_string()), None]);
        let log = log.into_inner().unwrap();
        assert!(log.contains(&"a2".to_string()), "the failed step's other tasks still end: {log:?}");
        assert!(!log.contains(&"a3".to_string()), "the failed cell takes no further step: {log:?}");
        assert!(log.contains(&"b2".to_string()), "{log:?}");
    }

    #[test]
    fn an_error_stops_the_pool() {
        let plans = vec![vec![vec![session("s0", 1, 1)], vec![job("a1", 3.0), job("a2", 2.0), job("a3", 1.0)], vec![job("z", 1.0)]]];
        let log = Mutex::new(Vec::new());
        let mut fake = Fake::new(plans);
        fake.fail_on = Some("a1".into());
        let error = pipeline(1, 1, &mut fake, |_, name| started(&log, &name)).unwrap_err();
        assert!(format!("{error:#}").contains("a1 broke the run"), "{error:#}");
        let log = log.into_inner().unwrap();
        assert_eq!(log[..2], ["s0", "a1"]);
        assert!(!log.contains(&"z".to_string()), "no step follows the error: {log:?}");

        // a panic is an error too
        let plans = vec![vec![vec![job("p", 1.0), job("q", 0.5)]], vec![vec![job("r", 0.1)]]];
        let error = pipeline(1, 2, &mut Fake::new(plans), |_, name| if name == "p" { panic!("task p") } else { Ok(name) }).unwrap_err();
        assert!(format!("{error:#}").contains("cell 0 panicked"), "{error:#}");
        assert!(pipeline(0, 1, &mut Fake::new(vec![vec![]]), |_, name| Ok(name)).is_err());
    }

    #[test]
    fn a_step_without_work_goes_straight_on() {
        let idle = |count: usize| {
            let mut steps = vec![vec![session("s", 1, 1)]];
            steps.extend((0..count).map(|_| Vec::new()));
            steps.push(vec![job("last", 1.0)]);
            vec![steps]
        };
        let log = Mutex::new(Vec::new());
        pipeline(2, 1, &mut Fake::new(idle(IDLE_STEPS)), |_, name| started(&log, &name)).unwrap();
        assert_eq!(log.into_inner().unwrap(), ["s", "last"]);

        // one more idle step than the limit fails
        let error = pipeline(2, 1, &mut Fake::new(idle(IDLE_STEPS + 1)), |_, name| Ok(name)).unwrap_err();
        assert!(format!("{error:#}").contains("without work"), "{error:#}");

        // a cell with no step at all is through at once
        let log = Mutex::new(Vec::new());
        pipeline(2, 2, &mut Fake::new(vec![vec![], vec![vec![job("only", 1.0)]]]), |_, name| started(&log, &name)).unwrap();
        assert_eq!(log.into_inner().unwrap(), ["only"]);
    }
}
