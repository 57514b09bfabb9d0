# Every Metal1 track between the rails is blocked for signal, so no gate or drain
# can reach a pin. lclayout must refuse ebhv_inv_1 and leave no placement behind.
cell = "ebhv_inv_1"
section = "tracks"
line = "m1_blocked = [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11]"
