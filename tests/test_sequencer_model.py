import pytest

from model.sequencer import Outputs, Sequencer, Step, outputs_of


def walk(model, sleeps):
    """Steps after each edge."""
    steps = []
    for sleep in sleeps:
        model.edge(sleep)
        steps.append(model.step)
    return steps


def active(small=1, large=1):
    model = Sequencer(small, large)
    model.release()
    walk(model, [0] * (2 + small + large + 1))
    assert model.step is Step.ACTIVE
    return model


def test_outputs_of_each_step():
    table = {step: tuple(vars(outputs_of(step)).values()) for step in Step}
    # ready, iso, clamp, hold_n, periph_rst, hdr_small_n, hdr_large_n
    assert table == {
        Step.ACTIVE: (1, 0, 0, 1, 0, 0, 0),
        Step.QUIESCE: (0, 0, 0, 1, 0, 0, 0),
        Step.ISOLATE: (0, 1, 1, 0, 1, 0, 0),
        Step.LARGE_OFF: (0, 1, 1, 0, 1, 0, 1),
        Step.DOWN: (0, 1, 1, 0, 1, 1, 1),
    }
    assert Sequencer().outputs == Outputs(0, 1, 1, 0, 1, 1, 1)


def test_power_on_after_two_release_edges():
    model = Sequencer()
    assert walk(model, [0, 0]) == [Step.DOWN, Step.DOWN]
    model.release()
    assert walk(model, [0] * 6) == [Step.DOWN, Step.DOWN, Step.LARGE_OFF, Step.ISOLATE,
                                    Step.ACTIVE, Step.ACTIVE]


def test_entry_and_wake_up_table():
    model = active()
    assert walk(model, [1] * 5) == [Step.QUIESCE, Step.ISOLATE, Step.LARGE_OFF, Step.DOWN, Step.DOWN]
    assert walk(model, [0] * 4) == [Step.LARGE_OFF, Step.ISOLATE, Step.ACTIVE, Step.ACTIVE]
    assert model.wake_edges() == 3


def test_dwells_hold_each_header_step():
    model = active(small=3, large=2)
    walk(model, [1] * 4)
    assert walk(model, [0] * 7) == [Step.LARGE_OFF] * 3 + [Step.ISOLATE] * 2 + [Step.ACTIVE] * 2
    assert model.wake_edges() == 6

    # swapped dwells give a different walk
    model = active(small=2, large=3)
    walk(model, [1] * 4)
    assert walk(model, [0] * 6) == [Step.LARGE_OFF] * 2 + [Step.ISOLATE] * 3 + [Step.ACTIVE]


def test_entry_turns_back_from_each_step():
    turned = {}
    for steps in (1, 2, 3):
        model = active(large=2)
        walk(model, [1] * steps)
        turned[steps] = walk(model, [0] * 3)
    assert turned == {
        1: [Step.ACTIVE] * 3,
        2: [Step.ISOLATE, Step.ACTIVE, Step.ACTIVE],
        3: [Step.ISOLATE, Step.ISOLATE, Step.ACTIVE],
    }


def test_wake_up_turns_back_from_each_step():
    model = active()
    walk(model, [1] * 4)
    assert walk(model, [0, 1, 1]) == [Step.LARGE_OFF, Step.DOWN, Step.DOWN]
    assert walk(model, [0, 0, 1, 1, 1]) == [Step.LARGE_OFF, Step.ISOLATE, Step.LARGE_OFF,
                                             Step.DOWN, Step.DOWN]
    assert walk(model, [0, 0, 0, 1]) == [Step.LARGE_OFF, Step.ISOLATE, Step.ACTIVE, Step.QUIESCE]


def test_clock_gates():
    model = active()
    # pclk passes an edge only when ready was high before it
    assert model.edge(1).pclk
    assert not model.edge(1).pclk
    walk(model, [1, 1])
    stopped = model.edge(1)
    assert not stopped.own_clock and not stopped.pclk
    woken = model.edge(0)
    assert woken.own_clock and not woken.pclk
    walk(model, [0, 0])
    assert model.step is Step.ACTIVE and model.edge(0).pclk


def test_reset_at_once_and_held_until_released():
    model = active()
    model.edge(1)
    model.reset()
    assert model.step is Step.DOWN and model.outputs == outputs_of(Step.DOWN)
    assert walk(model, [0] * 4) == [Step.DOWN] * 4
    assert model.edge(0).own_clock and not model.edge(1).own_clock


def test_release_with_sleep_high_waits_for_sleep_to_fall():
    model = Sequencer()
    model.release()
    assert walk(model, [1] * 5) == [Step.DOWN] * 5
    assert model.released_edges == 0

    # sleep rising during the release holds the synchroniser where it is
    assert walk(model, [0, 1, 1, 0, 0, 0]) == [Step.DOWN] * 4 + [Step.LARGE_OFF, Step.ISOLATE]
    assert model.released_edges == 2


def test_dwells_below_one_are_refused():
    with pytest.raises(ValueError):
        Sequencer(0, 1)
    with pytest.raises(ValueError):
        Sequencer(1, 0)
