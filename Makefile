# SPDX-License-Identifier: Apache-2.0
CONFIG := signoff/vga.toml
CORNER ?= tt

.PHONY: tt test unit signoff sim clean

# main job: the whole chain's pulse and small-signal results at one corner
tt:
	signoff sim $(CONFIG) pulse --corner $(CORNER)
	signoff sim $(CONFIG) ac --corner $(CORNER)

# the project's tests, then sign-off of every configuration
test: unit signoff

unit:
	python3 -m unittest discover -s tests -v

signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# one bench at one corner while designing: make sim BENCH=noise CORNER=ss_hot
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
