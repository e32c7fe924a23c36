# Common gate orders

from udal import euler, stick

NOTES_ORDER = ["A2", "A1", "B1", "C2", "C1"]


def test_notes_order_is_a_common_trail(a2oa21oi):
    stage = a2oa21oi.stages[0]
    assert euler.is_common(stage.n, stage.p, NOTES_ORDER)


def test_order_that_breaks_the_trail_is_refused(a2oa21oi):
    stage = a2oa21oi.stages[0]
    assert not euler.is_common(stage.n, stage.p, ["A1", "A2", "B1", "C2", "C1"])


def test_chosen_order_has_no_break(a2oa21oi, kit):
    layout = stick.draw(a2oa21oi, kit)
    (order,) = layout.order
    print("chosen", order.gates, "breaks", order.breaks)
    assert order.breaks == 0
    stage = a2oa21oi.stages[0]
    assert euler.is_common(stage.n, stage.p, order.gates)


def test_fewest_contacts_win_in_either_order(a2oa21oi):
    stage = a2oa21oi.stages[0]
    found = euler.trails(stage.n, stage.p)
    ranks = {order: euler.rank(order, stage.n, stage.p, set(a2oa21oi.ports)) for order in found}
    print(sorted(ranks.values()))
    assert len(set(ranks.values())) > 1
    forward, least = euler.fewest(dict(sorted(ranks.items())))
    backward, least_back = euler.fewest(dict(sorted(ranks.items(), reverse=True)))
    assert forward == backward and least == least_back
    assert all(ranks[order] == least for order in forward)
    assert all(ranks[order] > least for order in found if order not in forward)


def test_fewest_refuses_an_empty_choice():
    import pytest

    with pytest.raises(euler.EulerError):
        euler.fewest({})
