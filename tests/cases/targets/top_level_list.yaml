- name: top_level_list
- kit: sky130A
